hebrailamp level shifters up and down, with the logic supply present, absent and lost
.include ../ip/hebrailamp_shift.sp
.include ../ip/hebrailamp_shiftdown.sp

* SUPPLIES
* VDD rises with vdd_core absent, vdd_core comes and goes while in is high, then VDD falls and
* returns after vdd_core. Each shifter has supplies of its own, so that its currents read apart.
Vdd vdd 0 PWL(0 0 10u {vdd} 70u {vdd} 71u 0 80u 0 90u {vdd})
Vddup vdd_up 0 PWL(0 0 10u {vdd} 70u {vdd} 71u 0 80u 0 90u {vdd})
Vcore vdd_core 0 PWL(0 0 20u 0 21u {vdd_core} 60u {vdd_core} 61u 0 75u 0 76u {vdd_core})
Vcoreup core_up 0 PWL(0 0 20u 0 21u {vdd_core} 60u {vdd_core} 61u 0 75u 0 76u {vdd_core})
Vcoredown core_down 0 PWL(0 0 20u 0 21u {vdd_core} 60u {vdd_core} 61u 0 75u 0 76u {vdd_core})
Vss vss 0 0

* INPUTS
* A logic gate on vdd_core drives the up-shifter through 2 kOhm, and a gate on VDD the one down.
* The pattern rises at 25 us, falls at 26 us and rises again at 27 us, with 0.2 ns edges.
Vbit bit 0 PWL(0 0 25u 0 25.0002u 1 26u 1 26.0002u 0 27u 0 27.0002u 1)
Bup up_drive 0 V = v(vdd_core) * v(bit)
Rup up_drive up_in 2k
Bdown down_drive 0 V = v(vdd) * v(bit)
Rdown down_drive down_in 2k

* SHIFTERS
* The up-shifter drives a pin of the amplifier, the strobe with the most gate area, about 30 fF
* with its wire. The shifter down drives a standard-cell input.
xup vdd_up vss core_up up_in up_out hebrailamp_shift
Cup up_out 0 30f
xdown vss core_down down_in down_out hebrailamp_shiftdown
Cdown down_out 0 5f

.control
set num_threads=1
save v(vdd) v(vdd_core) up_in up_out down_in down_out i(vddup) i(vcoreup) i(vcoredown)
tran 2n 100u

* LEVELS
meas tran supply find v(vdd) at=50u
meas tran core find v(vdd_core) at=50u
let supply_half = supply / 2
let core_half = core / 2
meas tran up_absent find v(up_out) at=19u
meas tran up_low find v(up_out) at=24u
meas tran up_high find v(up_out) at=59u
meas tran up_lost find v(up_out) at=69u
meas tran up_core_first find v(up_out) at=99u
meas tran down_low find v(down_out) at=24u
meas tran down_high find v(down_out) at=59u

* DELAYS
meas tran up_rise trig v(up_in) val=$&core_half rise=1 targ v(up_out) val=$&supply_half rise=1
meas tran up_fall trig v(up_in) val=$&core_half fall=1 targ v(up_out) val=$&supply_half fall=1
meas tran down_rise trig v(down_in) val=$&supply_half rise=1 targ v(down_out) val=$&core_half rise=1
meas tran down_fall trig v(down_in) val=$&supply_half fall=1 targ v(down_out) val=$&core_half fall=1

* The rest time runs from vdd_core falling through half its value to the output falling.
meas tran up_rest trig v(vdd_core) val=$&core_half fall=1 targ v(up_out) val=$&supply_half fall=2

* STATIC CURRENTS
* Long after each edge, from VDD and vdd_core together.
meas tran up_vdd_low avg i(vddup) from=23u to=24.5u
meas tran up_core_low avg i(vcoreup) from=23u to=24.5u
meas tran up_vdd_high avg i(vddup) from=50u to=59.9u
meas tran up_core_high avg i(vcoreup) from=50u to=59.9u
meas tran up_vdd_absent avg i(vddup) from=15u to=19u
meas tran down_core_low avg i(vcoredown) from=23u to=24.5u
meas tran down_core_high avg i(vcoredown) from=50u to=59.9u

let rail_error = max(max(max(up_absent, up_low), up_lost), down_low)
let high_error = max(max(supply - up_high, supply - up_core_first), core - down_high)
let up_static_low_na = -1e9 * (up_vdd_low + up_core_low)
let up_static_high_na = -1e9 * (up_vdd_high + up_core_high)
let up_static_absent_na = -1e9 * up_vdd_absent
let down_static_na = -1e9 * max(down_core_low, down_core_high)
let up_delay_ns = 1e9 * max(up_rise, up_fall)
let down_delay_ns = 1e9 * max(down_rise, down_fall)
let up_rest_ns = 1e9 * up_rest

* FIGURES
* A level more than 10% of its rail off counts as wrong, and the run is void.
if rail_error < 0.1 * core & high_error < 0.1 * core & up_delay_ns > 0 & down_delay_ns > 0 & up_rest_ns > 0
  echo "up_absent_v = $&up_absent"
  echo "up_lost_v = $&up_lost"
  echo "up_core_first_v = $&up_core_first"
  echo "up_delay_ns = $&up_delay_ns"
  echo "up_rest_ns = $&up_rest_ns"
  echo "up_static_low_na = $&up_static_low_na"
  echo "up_static_high_na = $&up_static_high_na"
  echo "up_static_absent_na = $&up_static_absent_na"
  echo "down_delay_ns = $&down_delay_ns"
  echo "down_static_na = $&down_static_na"
else
  echo "error: a shifter output is at the wrong level or never switched"
  echo "error: levels $&up_absent $&up_low $&up_high $&up_lost $&up_core_first $&down_low $&down_high"
  quit 1
end
quit 0
.endc
.end
