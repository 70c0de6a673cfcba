# Run time of the calibration bench

Most of the cal bench's time steps are spent on the clock. Its PULSE source places four
breakpoints in every 100 ns period, and ngspice restarts with small steps at each, so the run of
the locked row took 22371 time points for 56 us, about 40 per clock period.

## Stop after the read

The offset is read from 3 us to 4 us after cal_done. The transient used to run on to a fixed
50 us after cal_start, about 8.5 us after cal_done at every corner and sample, and read over its
last microsecond. Each transient now stops on a timer that starts with cal_done, once the read is
over, so the run of the locked row ends at about 51.3 us. At typ on four samples this gave the same
codes and the same offsets to four digits as the previous bench (note cal_bench_capital_path).

CPU time of `signoff sim signoff/hebrailamp.toml cal --corner typ --samples 4`, from
/usr/bin/time, on a machine that other jobs shared:

| Bench | Cases | CPU time | Run folder |
|---|---|---|---|
| commit dcaf0a5, `-j 2` | power-up of the locked row | 420 s | build/run_base_typ |
| this bench, `-j 1` | power-up of the locked row and search at the supply threshold | 959 s | build/RunCAL.qDCW |

Each ngspice run of the second line took 98 s to 148 s for the power-up of the locked row and
116 s to 169 s for the search at the supply threshold (wall time of each run, typ). At fast_wcs_cold
the same runs took 93 s to 116 s and 100 s to 109 s.

## A clock without breakpoints (dropped)

A square wave from a B source (the sign of a 10 MHz phase) has no breakpoints, and the logic sees
each edge at the next time step, at most 10 ns late. The run of the locked row at typ without
mismatch took 68 s of CPU instead of 98 s (ngspice alone on the bench's deck) and gave the same
offset to six digits. On the search at the supply threshold at fast_wcs_cold, two of four samples
reported "time reversal in Icarus Shim VPI": Icarus was called at a time that ngspice then went
back from, and Icarus cannot go back. The likely cause, not analysed further, is a clock edge
handed over within a time step that ngspice then rejected. The PULSE clock ran clean on the same
deck and sample (fast_wcs_cold, sample 4), so it stays.
