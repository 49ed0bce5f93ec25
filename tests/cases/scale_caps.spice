* dac_core, extracted by Magic, fingers merged by schematic device
.subckt dac_core vss inp inn sp sn
C0 inn vss 7.81018e-14
C1 inp vss 2e-15
X0 inp sp vss rppd w=4e-06 l=4.91e-05 b=0 m=1
.ends
