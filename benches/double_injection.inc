* Middlebrook's double injection at the break between out and inn. The deck places
*   vinject break out dc 0 ac 1
*   iinject 0 break dc 0 ac 0
*   vprobe break inn dc 0
* saves vinject#branch and vprobe#branch, sets loop_sweep to the AC sweep and op_probe to an
* expression of the operating point. The voltage run gives Tv = -v(out) / v(inn), the current run
* Ti = i(vinject) / i(vprobe), and the loop gain of the unbroken loop is
* T = (Tv Ti - 1) / (Tv + Ti + 2), in the plot of the current run. Each AC analysis solves its own
* operating point, so op_probe is read after each, as probe_voltage_run and probe_current_run, for
* the deck to check against its own op.

* VOLTAGE RUN
alter vinject acmag = 1
alter iinject acmag = 0
ac $loop_sweep
let tv = -v(out) / v(inn)
let probe_run = $op_probe
set tv_plot = $curplot

* CURRENT RUN
alter vinject acmag = 0
alter iinject acmag = 1
ac $loop_sweep
let ti = i(vinject) / i(vprobe)
let probe_current_run = $op_probe
let probe_voltage_run = {$tv_plot}.probe_run
let tv = {$tv_plot}.tv

* A failed AC analysis leaves the plot before it current, and its vectors would pass for this run's.
strcmp same_plot $curplot $tv_plot
if $same_plot = 0
  echo "error: double injection: the current run made no plot of its own"
  quit 1
end
if length(tv) <> length(ti)
  echo "error: double injection: the voltage run and the current run differ in length"
  quit 1
end
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
