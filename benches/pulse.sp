Shortest interval between A edges at which ratrim_dly_s4_1 keeps its settled fall delay
* xdut sees A rise after a long low and fall tpulse later (50% to 50%); xref was high from the start.
* The loop narrows the pulse until the fall delay of xdut leaves 5% of xref's.
vsup vdd 0 {vdd}
.param tpulse = 5n
va a 0 pwl(0 0 1n 0 1.1n {vdd} {1n + tpulse} {vdd} {1.1n + tpulse} 0)
vb aref 0 pwl(0 {vdd} {1n + tpulse} {vdd} {1.1n + tpulse} 0)
xdut a x vdd 0 ratrim_dly_s4_1
xref aref xref vdd 0 ratrim_dly_s4_1
cload x 0 10f
cref xref 0 10f
.tran 5p 12n

.control
set num_threads=1
* Coarse steps of 200 ps find the first pulse that fails, then steps of 50 ps
* refine below the last one that held.
let held = 0
let settled = 0
let step = 200e-12
let width = 5e-9
let floor = 0.15e-9
while width > floor
  alterparam tpulse = $&width
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran fall_ref trig v(aref) val=$&half fall=1 targ v(xref) val=$&half fall=1
  meas tran fall_dut trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
  let settled = fall_ref
  if abs(fall_dut / fall_ref - 1) > 0.05
    if step > 60e-12
      let floor = width
      let step = 50e-12
      let width = held - step
    else
      break
    end
  else
    let held = width
    let width = width - step
  end
end
* no figure at all when even the widest pulse is cut, so the row fails instead of reading 0
if held > 0
  let settle_ps = held * 1e12
  let settled_ps = settled * 1e12
  echo "ratrim_dly_s4_1_settle_ps = $&settle_ps"
  echo "ratrim_dly_s4_1_settled_fall_ps = $&settled_ps"
end
.endc
.end
