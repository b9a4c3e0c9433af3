* cicada-lift pump: drivers and slices of weight 1, 2 and 4
.include slice.spice

.subckt pump VDD VSS VDRV P1_1 P2_1 P1_2 P2_2 P1_4 P2_4 VD VOUT
* weight 1
xd1_1 VDRV VSS P1_1 PH1_1 driver
xd2_1 VDRV VSS P2_1 PH2_1 driver
xs_1 VDD VSS PH1_1 PH2_1 VD_1 VOUT slice

* weight 2
xd1_2a VDRV VSS P1_2 PH1_2A driver
xd2_2a VDRV VSS P2_2 PH2_2A driver
xs_2a VDD VSS PH1_2A PH2_2A VD_2 VOUT slice
xd1_2b VDRV VSS P1_2 PH1_2B driver
xd2_2b VDRV VSS P2_2 PH2_2B driver
xs_2b VDD VSS PH1_2B PH2_2B VD_2 VOUT slice

* weight 4
xd1_4a VDRV VSS P1_4 PH1_4A driver
xd2_4a VDRV VSS P2_4 PH2_4A driver
xs_4a VDD VSS PH1_4A PH2_4A VD VOUT slice
xd1_4b VDRV VSS P1_4 PH1_4B driver
xd2_4b VDRV VSS P2_4 PH2_4B driver
xs_4b VDD VSS PH1_4B PH2_4B VD VOUT slice
xd1_4c VDRV VSS P1_4 PH1_4C driver
xd2_4c VDRV VSS P2_4 PH2_4C driver
xs_4c VDD VSS PH1_4C PH2_4C VD VOUT slice
xd1_4d VDRV VSS P1_4 PH1_4D driver
xd2_4d VDRV VSS P2_4 PH2_4D driver
xs_4d VDD VSS PH1_4D PH2_4D VD VOUT slice
.ends pump
