* cicada-lift unit pump slice
.subckt slice VDD VSS PH1 PH2 VD VOUT
xchain VDD PH1 PH2 N1 N2 N3 N4 N5 N6 VD dickson
xstack VDD VD N6 N4 N3 N2 VOUT VS VP VREF stack

* wire, n-well and plate estimates
xw_n1 N1 VSS wire_dickson_node
xw_n2 N2 VSS wire_dickson_node
xw_n3 N3 VSS wire_dickson_node
xw_n4 N4 VSS wire_dickson_node
xw_n5 N5 VSS wire_dickson_node
xw_n6 N6 VSS wire_dickson_node
xw_vd VD VSS wire_dickson_node
xp_n1 PH2 VSS plate_small
xp_n2a N2 VSS plate_pump
xp_n2b PH1 VSS plate_pump
xp_n3a N3 VSS plate_pump
xp_n3b PH2 VSS plate_pump
xp_n4a N4 VSS plate_pump
xp_n4b PH1 VSS plate_pump
xp_n5a N5 VSS plate_pump
xp_n5b PH2 VSS plate_pump
xp_n6a N6 VSS plate_pump
xp_n6b PH1 VSS plate_pump
xp_vd VD VSS plate_output
xp_vp VP VSS plate_ce
xp_vref VREF VSS plate_stack
xw_t2 VD VSS dnwell_switch
xw_vs VS VSS nwell_macrodiode
xw_vout VOUT VSS nwell_macrodiode
.ends slice
