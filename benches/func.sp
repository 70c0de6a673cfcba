hebrailamp unity-gain staircase in fast and slow mode
.include ../ip/hebrailamp.sp

.param rung={(vdd-0.4)/8}

* MODE
* Fast mode for the first staircase, slow mode for the second.
Vfast fast_drive 0 PWL(0 {vdd} 40u {vdd} 40.01u 0)

* STAIRCASE
* 6 us at 0.2 V for the mode to settle, then 17 plateaus of 2 us from 0.2 V to
* VDD-0.2 V and back; the 40 us period repeats for slow mode.
Vin in_drive 0 PWL(
+ 0 0.2 8u 0.2 8.01u {0.2+1*rung} 10u {0.2+1*rung}
+ 10.01u {0.2+2*rung} 12u {0.2+2*rung} 12.01u {0.2+3*rung} 14u {0.2+3*rung}
+ 14.01u {0.2+4*rung} 16u {0.2+4*rung} 16.01u {0.2+5*rung} 18u {0.2+5*rung}
+ 18.01u {0.2+6*rung} 20u {0.2+6*rung} 20.01u {0.2+7*rung} 22u {0.2+7*rung}
+ 22.01u {0.2+8*rung} 24u {0.2+8*rung} 24.01u {0.2+7*rung} 26u {0.2+7*rung}
+ 26.01u {0.2+6*rung} 28u {0.2+6*rung} 28.01u {0.2+5*rung} 30u {0.2+5*rung}
+ 30.01u {0.2+4*rung} 32u {0.2+4*rung} 32.01u {0.2+3*rung} 34u {0.2+3*rung}
+ 34.01u {0.2+2*rung} 36u {0.2+2*rung} 36.01u {0.2+1*rung} 38u {0.2+1*rung}
+ 38.01u 0.2 40u 0.2) r=0
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set num_threads=1
save inp out mid
tran 20n 80u

* PLATEAU ENDS
* Each plateau is sampled 5 ns before the next edge. The input is checked against the
* intended level so that a wrong staircase cannot pass.
let rung = (2*v(mid)[0] - 0.4)/8
let deviation = v(out) - v(inp)
let error_fast = 0
let error_slow = 0
let period = 0
while period < 2
  let plateau = 0
  while plateau < 17
    let sample_time = 40e-6*period + 8e-6 + 2e-6*plateau - 5e-9
    let level = 8 - abs(plateau - 8)
    let expected = 0.2 + level*rung
    let error = 1e30
    let vin = 1e30
    meas tran error find deviation at=$&sample_time
    meas tran vin find v(inp) at=$&sample_time
    if error > 1e29 or vin > 1e29
      echo "ERROR: func: no sample at $&sample_time s"
      quit 1
    end
    if abs(vin - expected) > 1e-3
      echo "ERROR: func: input is $&vin V at $&sample_time s, not $&expected V"
      quit 1
    end
    if period = 0
      if abs(error) > error_fast
        let error_fast = abs(error)
      end
    else
      if abs(error) > error_slow
        let error_slow = abs(error)
      end
    end
    let plateau = plateau + 1
  end
  let period = period + 1
end

let error_fast_mv = error_fast*1e3
let error_slow_mv = error_slow*1e3
let error_mv = max(error_fast_mv, error_slow_mv)
echo "error_fast_mv = $&error_fast_mv"
echo "error_slow_mv = $&error_slow_mv"
echo "error_mv = $&error_mv"
quit 0
.endc
.end
