Delay of ratrim_pdly2_1 at every select code and its smallest step, 0.1 ns input ramp, 10 fF load
* Codes are named S1 S0 and taken in weight order 00, 01, 10, 11, so each step should be a drop.
vsup vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)

* CODES
xcode00 a 0 0 x_code00 vdd 0 ratrim_pdly2_1
xcode01 a vdd 0 x_code01 vdd 0 ratrim_pdly2_1
xcode10 a 0 vdd x_code10 vdd 0 ratrim_pdly2_1
xcode11 a vdd vdd x_code11 vdd 0 ratrim_pdly2_1

* LOADS
ccode00 x_code00 0 10f
ccode01 x_code01 0 10f
ccode10 x_code10 0 10f
ccode11 x_code11 0 10f

.tran 5p 16n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* A failed measure keeps the value set before it, so -1 s marks a delay that was never
* measured and the smallest step is then left unprinted.
let lost = -1
let complete = 1
let tpd_rise = vector(4)
let tpd_fall = vector(4)

* DELAY OF EVERY CODE
let index = 0
foreach code 00 01 10 11
  foreach edge rise fall
    let found = lost
    meas tran found trig v(a) val=$&half $edge=1 targ v(x_code{$code}) val=$&half $edge=1
    let tpd_{$edge}[index] = found
    if found <> lost
      let value = found * 1e12
      echo "ratrim_pdly2_1_code{$code}_{$edge}_ps = $&value"
    else
      let complete = 0
    end
  end
  let index = index + 1
end

* STEPS IN WEIGHT ORDER
if complete = 1
  let step = tpd_rise[0] - tpd_rise[1]
  let index = 0
  foreach pair 00_01 01_10 10_11
    let next = index + 1
    let drop = tpd_rise[index] - tpd_rise[next]
    let value = drop * 1e12
    echo "ratrim_pdly2_1_step_{$pair}_rise_ps = $&value"
    if drop < step
      let step = drop
    end
    let drop = tpd_fall[index] - tpd_fall[next]
    let value = drop * 1e12
    echo "ratrim_pdly2_1_step_{$pair}_fall_ps = $&value"
    if drop < step
      let step = drop
    end
    let index = index + 1
  end
  let value = step * 1e12
  echo "ratrim_pdly2_1_min_step_ps = $&value"
end
.endc
.end
