* floe-bridge EMF search

let period = 1/13.56e6
let stop = 20*period
let window = stop - 5*period
let emf_now = emf_start
let vout_now = vout_start
let emf_last = 0
let amplitude_last = 0
let pass = 0
let settled = 0
let drift = 1

* search the EMF for the target amplitude on a settled output
* a pass whose amplitude is on target but whose output still moves runs again from where it ended
while pass < 16
  alterparam emf = $&emf_now
  alterparam vout_start = $&vout_now
  reset
  echo "search pass $&pass: EMF $&emf_now V"
  tran 20p $&stop 0 100p
  let vd = v(INP) - v(INN)
  meas tran vd_high max vd from=$&window to=$&stop
  meas tran vd_low min vd from=$&window to=$&stop
  let amplitude = (vd_high - vd_low)/2
  let vout_wave = v(VOUT)
  let vout_now = vout_wave[length(vout_wave) - 1]
  let first_end = window + period
  let last_start = stop - period
  meas tran vout_first avg v(VOUT) from=$&window to=$&first_end
  meas tran vout_last avg v(VOUT) from=$&last_start to=$&stop
  let drift = (vout_last - vout_first)/vout_last
  echo "search pass $&pass: amplitude $&amplitude V against $&target V, output drift $&drift"
  let on_target = abs(amplitude/target - 1) lt 0.003
  if on_target
    if abs(drift) le 0.005
      let settled = 1
      break
    end
  end
  let step = emf_now*(target/amplitude - 1)
  if on_target
    let step = 0
  end

  * secant step once two passes exist, bounded to 30% of the EMF
  if pass > 0 & on_target = 0
    if (amplitude - amplitude_last)*(emf_now - emf_last) > 0
      let step = (target - amplitude)*(emf_now - emf_last)/(amplitude - amplitude_last)
    end
  end
  if abs(step) > 0.3*emf_now
    let step = 0.3*emf_now*step/abs(step)
  end
  if on_target = 0
    let emf_last = emf_now
    let amplitude_last = amplitude
  end
  let emf_now = emf_now + step
  let pass = pass + 1
end
if settled = 0
  echo "Error: amplitude search did not settle on a settled output"
end
