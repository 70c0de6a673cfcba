.subckt hebrailamp_shiftdown vss vdd_core in out

* INVERTERS ON VDD_CORE
* A high input at VDD holds the PMOS off, so no current flows at either level.
XMA1 in_low in vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u
XMA2 in_low in vss vss sg13_hv_nmos w=1u l=0.45u
XMB1 out in_low vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u
XMB2 out in_low vss vss sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
C1 in_low vss 2f
.ends
