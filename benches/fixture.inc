* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddo vddo 0 {vdd}
Vsso vsso 0 0
Vmid mid 0 {vdd/2}

* PIN LEVELS
Vhigh high_drive 0 {vdd}
Vlow low_drive 0 0

* BIAS CORE GUESS
* The beta-multiplier's zero-current state stalls Newton at some corners, so the op starts from
* a guess near the running core. The start-up branch still decides the state.
.nodeset v(xdut.xbias.ncore)=0.9 v(xdut.xbias.pcore)={vdd-1.1}

.include pins.inc
