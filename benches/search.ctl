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

* search the EMF for the target amplitude
while pass < 10
  alterparam emf = $&emf_now
  alterparam vout_start = $&vout_now
  reset
  echo "search pass $&pass: EMF $&emf_now V"
  tran 20p $&stop 0 50p
  let vd = v(INP) - v(INN)
  meas tran vd_high max vd from=$&window to=$&stop
  meas tran vd_low min vd from=$&window to=$&stop
  let amplitude = (vd_high - vd_low)/2
  let vout_wave = v(VOUT)
  let vout_now = vout_wave[length(vout_wave) - 1]
  echo "search pass $&pass: amplitude $&amplitude V against $&target V"
  if abs(amplitude/target - 1) < 0.003
    let settled = 1
    break
  end
  let step = emf_now*(target/amplitude - 1)

  * secant step once two passes exist, bounded to 30% of the EMF
  if pass > 0
    if (amplitude - amplitude_last)*(emf_now - emf_last) > 0
      let step = (target - amplitude)*(emf_now - emf_last)/(amplitude - amplitude_last)
    end
  end
  if abs(step) > 0.3*emf_now
    let step = 0.3*emf_now*step/abs(step)
  end
  let emf_last = emf_now
  let amplitude_last = amplitude
  let emf_now = emf_now + step
  let pass = pass + 1
end
if settled = 0
  echo "Error: amplitude search did not settle"
end
