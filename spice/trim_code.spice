* trim code held at every bench, found once at tt by the trim bench
.param trim_code=4
