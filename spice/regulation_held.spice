* cicada-lift in regulation: the held trim code and the 5 uA load
* Include after spice/regulation_start.spice, whose trim levels these lines use.

* trim pins
vtrim0 trim_source0 0 dc {trim0_level}
rtrim0 trim_source0 trim0 10k
vtrim1 trim_source1 0 dc {trim1_level}
rtrim1 trim_source1 trim1 10k
vtrim2 trim_source2 0 dc {trim2_level}
rtrim2 trim_source2 trim2 10k

iload vout 0 5u
