* ------------------------------------------------------------------------------
* phase_error.ctl    per-cycle phase error of fb against ref
* ------------------------------------------------------------------------------

* Sourced after the transient. The deck gives cycles, level, period and
* last_cycles through .csparam and names the table file in errors_file.

.control
set tran_plot = $curplot
let error_ps = vector(cycles)
let cycle    = vector(cycles) + 1
let missing  = 0

let k = 0
while k < cycles
  let index = k + 1

  * a failed meas keeps its old value, so each result starts as a sentinel
  let t_ref = -1
  meas tran t_ref when v(ref)=$&level rise=$&index
  let t_fb  = -1
  if t_ref > 0
    let t_from = t_ref - period / 2
    meas tran t_fb when v(fb)=$&level rise=1 td=$&t_from
  end

  if t_ref > 0 & t_fb > 0 & abs(t_fb - t_ref) < period / 2
    let error_ps[k] = (t_fb - t_ref) * 1e12
  else
    let missing = missing + 1
  end
  let k = k + 1
end

* worst of the last cycles, sign kept
let worst = 0
let k = cycles - last_cycles
while k < cycles
  if abs(error_ps[k]) > abs(worst)
    let worst = error_ps[k]
  end
  let k = k + 1
end

let first = error_ps[0]

setplot new
let cycle    = {$tran_plot}.cycle
let error_ps = {$tran_plot}.error_ps
let missing  = {$tran_plot}.missing
let first    = {$tran_plot}.first
let worst    = {$tran_plot}.worst
setscale cycle
print error_ps

* a cycle without both edges fails the run and prints no figure
if missing > 0
  echo "phase_error: $&missing reference cycles without a ref or fb edge"
  quit 1
end
echo "step_error_ps = $&first"
echo "lock_error_ps = $&worst"

set wr_singlescale
set wr_vecnames
wrdata $errors_file error_ps
setplot $tran_plot
.endc
