* ---------------------------------------------------------------------------
* loop_unclocked.sp : cross-coupled inverters beside an input inverter
* ---------------------------------------------------------------------------
.subckt TLOOPx1_ASAP7_75t_R VSS VDD A Y Q
* input inverter
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3

* cross-coupled pair
M2 n1 n2 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 n1 n2 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M4 n2 n1 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M5 n2 n1 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3

* output buffer
M6 Q n1 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M7 Q n1 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
