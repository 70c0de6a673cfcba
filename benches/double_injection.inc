* Middlebrook's double injection at the break between out and inn. The deck places
*   vinject break out dc 0 ac 1
*   iinject 0 break dc 0 ac 0
*   vprobe break inn dc 0
* saves vinject#branch and vprobe#branch, and sets loop_sweep to the AC sweep. The voltage run
* gives Tv = -v(out) / v(inn), the current run Ti = i(vinject) / i(vprobe), and the loop gain of
* the unbroken loop is T = (Tv Ti - 1) / (Tv + Ti + 2), in the plot of the current run.
alter vinject acmag = 1
alter iinject acmag = 0
ac $loop_sweep
let tv = -v(out) / v(inn)
set tv_plot = $curplot
alter vinject acmag = 0
alter iinject acmag = 1
ac $loop_sweep
let ti = i(vinject) / i(vprobe)
let tv = {$tv_plot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
