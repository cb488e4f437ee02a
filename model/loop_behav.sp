behavioural loop: 30 ps phase step from near lock
* ------------------------------------------------------------------------------
* loop_behav.sp    behavioural loop, phase step from near lock
* ------------------------------------------------------------------------------

.param icp = 500u
.include loop_behav_bench.spice

* ------------------------------------------------------------------------------
* Run and measurement
* ------------------------------------------------------------------------------

* The adc bridges place edges on the time grid, so the step is kept at
* 0.25 ps to hold that jitter well under the errors being measured.
.control
set num_threads=1
pre_osdi ../build/models/vco_behav.osdi
tran 0.25p $&tstop 0 0.25p
rusage cputime

set wr_singlescale
set wr_vecnames
wrdata loop_behav.wave v(ref) v(fb) v(vctrl)
set errors_file = loop_behav.errors
source phase_error.ctl
.endc

.end
