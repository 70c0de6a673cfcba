hebrailamp input noise density, fast mode, unity gain at mid-supply
.include ../ip/hebrailamp.sp
* KLU breaks .noise, so the solver is set here rather than left to the default.
.option sparse

* MODE AND INPUT
* The source resistor is noiseless, so that the figure is the amplifier's own noise.
Vfast fast_drive 0 {vdd}
vcm cm 0 dc {vdd/2} ac 1
rsource cm inp 50 noisy=0

xdut vdd vss vddo vsso vdd_core inp out out fast trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

* POLY RESISTOR NOISE CHECK
* An rppd resistor beside an ideal one of the same value, each fed by its own source, shows that
* the kit's poly resistors make thermal noise in .noise.
ipoly 0 poly dc 1u ac 1
xrpoly poly 0 0 rppd w=1u l=20u
iideal 0 ideal dc 1u ac 1
rideal ideal 0 1k

.control
save v(vdd) v(inp) v(out) v(poly) v(ideal) inoise_spectrum onoise_spectrum

* RESULTS
* Results live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let measured = 0
let supply = 0
let poly_ohm = 0
let poly_ratio = 0
let cm_error = 1
let follower_error = 1
let pair_current = 0
let op_error = 1

op
let supply = v(vdd)
let poly_ohm = v(poly) / 1u
let cm_error = abs(v(inp) - supply / 2)
let follower_error = abs(v(out) - v(inp))
let pair_current = abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])
if cm_error > 1e-4
  echo "error: the input is not at mid-supply"
end
if follower_error > 0.1
  echo "error: the output does not follow the input"
end

* POLY RESISTOR
set poly_string = "$&poly_ohm"
alter rideal = $poly_string
noise v(poly) ipoly lin 1 100k 100k
set poly_noise = "$&onoise_spectrum"
noise v(ideal) iideal lin 1 100k 100k
let poly_ratio = ($poly_noise / onoise_spectrum)^2
if poly_ratio > 0.8 & poly_ratio < 1.25
  let measured = measured + 1
else
  echo "error: the rppd resistor's noise power is $&poly_ratio of an ideal resistor's"
end

* AMPLIFIER
noise v(out) vcm lin 1 100k 100k
* The noise analysis solves its own operating point, which must be the one checked above. The left
* half of the input stage carries half the tail only while the loop is closed.
let op_error = abs((abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])) / pair_current - 1)
let en_nv = inoise_spectrum * 1e9
let gain = onoise_spectrum / inoise_spectrum
if en_nv > 0 & en_nv < 1e6 & cm_error < 1e-4 & follower_error < 0.1 & op_error < 1e-3
  let measured = measured + 1
else
  echo "error: no valid input noise at 100 kHz"
end

* FIGURES
if measured = 2
  set complete
end
if $?complete
  echo "rppd_noise_ratio = $&poly_ratio"
  echo "closed_loop_gain = $&gain"
  echo "en_100k_nv = $&en_nv"
else
  echo "error: only $&measured of 2 measurements were made, the run is void"
  quit 1
end
.endc
.end
