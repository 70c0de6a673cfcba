hebrailamp input noise density, fast mode then slow mode, unity gain at mid-supply
.include ../ip/hebrailamp.sp
* KLU breaks .noise, so the solver is set here rather than left to the default.
.option sparse

* MODE AND INPUT
* The source resistor is noiseless, so that the figure is the amplifier's own noise.
Vfast fast_drive 0 {vdd}
vcm cm 0 dc {vdd/2} ac 1
rsource cm inp 50 noisy=0

xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

* POLY RESISTOR NOISE CHECK
* An rppd resistor beside an ideal one of the same value, each fed by its own source, shows that
* the kit's poly resistors make thermal noise in .noise.
ipoly 0 poly dc 1u ac 1
xrpoly poly 0 0 rppd w=1u l=20u
iideal 0 ideal dc 1u ac 1
rideal ideal 0 1k

.control
save v(vdd) v(fast) v(inp) v(out) v(poly) v(ideal) inoise_spectrum onoise_spectrum
save onoise_n.xdut.xsum.xnb1.nsg13_hv_nmos onoise_n.xdut.xsum.xnb2.nsg13_hv_nmos onoise_n.xdut.xsum.xmt1.nsg13_hv_pmos onoise_n.xdut.xsum.xmt2.nsg13_hv_pmos onoise_n.xdut.xin.xmp1.nsg13_hv_pmos onoise_n.xdut.xin.xmp2.nsg13_hv_pmos onoise_n.xdut.xin.xmn1.nsg13_hv_nmos onoise_n.xdut.xin.xmn2.nsg13_hv_nmos
save onoise_n.xdut.xsum.xnb1.nsg13_hv_nmos_flicker onoise_n.xdut.xsum.xnb2.nsg13_hv_nmos_flicker

* RESULTS
* Results live in the constant plot, because each analysis makes a new current plot. Index 0 of
* each mode vector is fast mode, index 1 slow mode.
set curplot = const
let measured = 0
let supply = 0
let poly_ohm = 0
let poly_ratio = 0
let modes = 2
let mode = 0
let en = vector(modes)
let mirror = vector(modes)
let mirror_flicker = vector(modes)
let top = vector(modes)
let ppair = vector(modes)
let npair = vector(modes)
let rest = vector(modes)
let gain = vector(modes)
let pair_currents = vector(modes)
let mirror_margin = vector(modes)
let mirror_cascode_margin = vector(modes)
let top_margin = vector(modes)
let top_cascode_margin = vector(modes)
let cm_error = 1
let follower_error = 1
let mode_error = 1
let pair_current = 0
let op_error = 1
let en_nv = 0
let needed = modes + 2

op
let supply = v(vdd)
let poly_ohm = v(poly) / 1u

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

while mode < modes
  if mode = 0
    set mode_name = fast
    alter vfast dc = $&supply
  else
    set mode_name = slow
    alter vfast dc = 0
  end

* OPERATING POINT
* A failed op or noise analysis leaves these at the values of the last mode, so they start out
* failing.
  let cm_error = 1
  let follower_error = 1
  let mode_error = 1
  let pair_current = 0
  let op_error = 1
  let en_nv = 0
  op
  let cm_error = abs(v(inp) - supply / 2)
  let follower_error = abs(v(out) - v(inp))
  if mode = 0
    let mode_error = abs(v(fast) / supply - 1)
  else
    let mode_error = abs(v(fast) / supply)
  end
  let pair_current = abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])
  let pair_currents[mode] = pair_current

* CASCODE HEADROOM
* V_DS above V_DSsat of the right-hand stacks, which sit under V_GS(MON) and V_SG(MOP).
  let mirror_margin[mode] = @n.xdut.xsum.xnb2.nsg13_hv_nmos[vds] - @n.xdut.xsum.xnb2.nsg13_hv_nmos[vdss]
  let mirror_cascode_margin[mode] = @n.xdut.xsum.xnc2.nsg13_hv_nmos[vds] - @n.xdut.xsum.xnc2.nsg13_hv_nmos[vdss]
  let top_margin[mode] = abs(@n.xdut.xsum.xmt2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsum.xmt2.nsg13_hv_pmos[vdss])
  let top_cascode_margin[mode] = abs(@n.xdut.xsum.xmc2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsum.xmc2.nsg13_hv_pmos[vdss])

* NOISE AND CONTRIBUTORS
* The summary of every generator makes the per-device densities, output-referred; dividing by
* the closed-loop gain refers them to the input.
  noise v(out) vcm lin 1 100k 100k 1
* The noise analysis solves its own operating point, which must be the one checked above. The left
* half of the input stage carries half the tail only while the loop is closed.
  let op_error = abs((abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])) / pair_current - 1)
  let en_nv = inoise_spectrum * 1e9
  let gain[mode] = onoise_spectrum / inoise_spectrum
  let scale = 1e9 / gain[mode]
  let mirror[mode] = sqrt(onoise_n.xdut.xsum.xnb1.nsg13_hv_nmos^2 + onoise_n.xdut.xsum.xnb2.nsg13_hv_nmos^2) * scale
  let mirror_flicker[mode] = sqrt(onoise_n.xdut.xsum.xnb1.nsg13_hv_nmos_flicker^2 + onoise_n.xdut.xsum.xnb2.nsg13_hv_nmos_flicker^2) * scale
  let top[mode] = sqrt(onoise_n.xdut.xsum.xmt1.nsg13_hv_pmos^2 + onoise_n.xdut.xsum.xmt2.nsg13_hv_pmos^2) * scale
  let ppair[mode] = sqrt(onoise_n.xdut.xin.xmp1.nsg13_hv_pmos^2 + onoise_n.xdut.xin.xmp2.nsg13_hv_pmos^2) * scale
  let npair[mode] = sqrt(onoise_n.xdut.xin.xmn1.nsg13_hv_nmos^2 + onoise_n.xdut.xin.xmn2.nsg13_hv_nmos^2) * scale
  let rest[mode] = sqrt(abs(en_nv^2 - mirror[mode]^2 - top[mode]^2 - ppair[mode]^2 - npair[mode]^2))
  if en_nv > 0 & en_nv < 1e6 & cm_error < 1e-4 & follower_error < 0.1 & mode_error < 1e-3 & op_error < 1e-3
    let en[mode] = en_nv
    let measured = measured + 1
  else
    echo "error: no valid input noise at 100 kHz in $mode_name mode"
  end
  let mode = mode + 1
end

* MODE CHECK
* Slow mode divides every current by four, so a pair current ratio far from four means the pin did
* not act.
let pair_ratio = pair_currents[0] / pair_currents[1]
if pair_ratio > 3 & pair_ratio < 5
  let measured = measured + 1
else
  echo "error: the input pair current of fast mode is $&pair_ratio times that of slow mode"
end

* FIGURES
if measured = needed
  set complete
end
if $?complete
  let en_100k_nv = vecmax(en)
  echo "rppd_noise_ratio = $&poly_ratio"
  echo "pair_ratio = $&pair_ratio"
  echo "en_100k_nv = $&en_100k_nv"
  let mode = 0
  while mode < modes
    if mode = 0
      set mode_name = fast
    else
      set mode_name = slow
    end
    let value = en[mode]
    echo "en_{$mode_name}_nv = $&value"
    let value = gain[mode]
    echo "closed_loop_gain_$mode_name = $&value"
    let value = mirror[mode]
    echo "mirror_nv_$mode_name = $&value"
    let value = mirror_flicker[mode]
    echo "mirror_flicker_nv_$mode_name = $&value"
    let value = top[mode]
    echo "top_sources_nv_$mode_name = $&value"
    let value = ppair[mode]
    echo "pmos_pair_nv_$mode_name = $&value"
    let value = npair[mode]
    echo "nmos_pair_nv_$mode_name = $&value"
    let value = rest[mode]
    echo "other_nv_$mode_name = $&value"
    let value = mirror_margin[mode]
    echo "mirror_margin_v_$mode_name = $&value"
    let value = mirror_cascode_margin[mode]
    echo "mirror_cascode_margin_v_$mode_name = $&value"
    let value = top_margin[mode]
    echo "top_margin_v_$mode_name = $&value"
    let value = top_cascode_margin[mode]
    echo "top_cascode_margin_v_$mode_name = $&value"
    let mode = mode + 1
  end
else
  echo "error: only $&measured of $&needed measurements were made, the run is void"
  quit 1
end
.endc
.end
