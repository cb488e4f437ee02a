behavioural loop: phase step with the pump held off
* ------------------------------------------------------------------------------
* loop_behav_hold.sp    behavioural loop with the pump held off
* ------------------------------------------------------------------------------

.param icp = 0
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
wrdata loop_behav_hold.wave v(ref) v(fb) v(vctrl)
set errors_file = loop_behav_hold.errors
source phase_error.ctl
.endc

.end
