* Hand-written latch for tests: transparent while CLK is high, no parasitics
.subckt TLATx1_ASAP7_75t_R VSS VDD CLK D Q
* clock phases
MN1 clkb CLK VSS VSS nmos_rvt L=2e-08 nfin=2
MP1 clkb CLK VDD VDD pmos_rvt L=2e-08 nfin=2
MN2 clki clkb VSS VSS nmos_rvt L=2e-08 nfin=2
MP2 clki clkb VDD VDD pmos_rvt L=2e-08 nfin=2
* input clocked inverter
MP3 a D VDD VDD pmos_rvt L=2e-08 nfin=2
MP4 m clkb a VDD pmos_rvt L=2e-08 nfin=2
MN4 m clki b VSS nmos_rvt L=2e-08 nfin=2
MN3 b D VSS VSS nmos_rvt L=2e-08 nfin=2
* keeper
MN5 fb m VSS VSS nmos_rvt L=2e-08 nfin=1
MP5 fb m VDD VDD pmos_rvt L=2e-08 nfin=1
MP6 c fb VDD VDD pmos_rvt L=2e-08 nfin=1
MP7 m clki c VDD pmos_rvt L=2e-08 nfin=1
MN7 m clkb e VSS nmos_rvt L=2e-08 nfin=1
MN6 e fb VSS VSS nmos_rvt L=2e-08 nfin=1
* output
MN8 Q m VSS VSS nmos_rvt L=2e-08 nfin=2
MP8 Q m VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
