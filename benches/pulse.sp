Shortest interval between A edges at which every release-1 cell keeps its settled delay
* Each case holds a pulsed copy, whose A leaves its DC level at 1 ns and comes back tpulse
* later (50% to 50%), and a reference copy, whose A switches from the other DC level at the
* instant the pulse ends. A high pulse judges the fall delay, a low pulse the rise delay.
* ratrim_pdly2_1 runs at every select code, named S1 S0.
vsup vdd 0 {vdd}
.param ramp = 0.1n
.param start = 1n

* ONE CASE
* rest is the DC level of A before and after the pulse, in VDD.
.subckt pulse_dly_s4 vdd params: tpulse=5n rest=0
va a 0 pwl(0 {rest * vdd} {start} {rest * vdd} {start + ramp} {(1 - rest) * vdd} {start + tpulse} {(1 - rest) * vdd} {start + ramp + tpulse} {rest * vdd})
vr r 0 pwl(0 {(1 - rest) * vdd} {start + tpulse} {(1 - rest) * vdd} {start + ramp + tpulse} {rest * vdd})
xpulsed a x vdd 0 ratrim_dly_s4_1
xsettled r y vdd 0 ratrim_dly_s4_1
cx x 0 10f
cy y 0 10f
.ends

.subckt pulse_hold vdd params: tpulse=5n rest=0
va a 0 pwl(0 {rest * vdd} {start} {rest * vdd} {start + ramp} {(1 - rest) * vdd} {start + tpulse} {(1 - rest) * vdd} {start + ramp + tpulse} {rest * vdd})
vr r 0 pwl(0 {(1 - rest) * vdd} {start + tpulse} {(1 - rest) * vdd} {start + ramp + tpulse} {rest * vdd})
xpulsed a x vdd 0 ratrim_hold_1
xsettled r y vdd 0 ratrim_hold_1
cx x 0 10f
cy y 0 10f
.ends

.subckt pulse_pdly2 vdd params: tpulse=5n rest=0 s0=0 s1=0
va a 0 pwl(0 {rest * vdd} {start} {rest * vdd} {start + ramp} {(1 - rest) * vdd} {start + tpulse} {(1 - rest) * vdd} {start + ramp + tpulse} {rest * vdd})
vr r 0 pwl(0 {(1 - rest) * vdd} {start + tpulse} {(1 - rest) * vdd} {start + ramp + tpulse} {rest * vdd})
vs0 s0 0 {s0 * vdd}
vs1 s1 0 {s1 * vdd}
xpulsed a s0 s1 x vdd 0 ratrim_pdly2_1
xsettled r s0 s1 y vdd 0 ratrim_pdly2_1
cx x 0 10f
cy y 0 10f
.ends

* CASES
* A case named after its cell and code is a high pulse, one ending in _low a low pulse.
.param tp_ratrim_dly_s4_1 = 5n tp_ratrim_hold_1 = 5n
.param tp_ratrim_pdly2_1_code00 = 5n tp_ratrim_pdly2_1_code01 = 5n tp_ratrim_pdly2_1_code10 = 5n tp_ratrim_pdly2_1_code11 = 5n
.param tp_ratrim_dly_s4_1_low = 5n tp_ratrim_hold_1_low = 5n
.param tp_ratrim_pdly2_1_code00_low = 5n tp_ratrim_pdly2_1_code01_low = 5n tp_ratrim_pdly2_1_code10_low = 5n tp_ratrim_pdly2_1_code11_low = 5n
xratrim_dly_s4_1 vdd pulse_dly_s4 tpulse={tp_ratrim_dly_s4_1} rest=0
xratrim_hold_1 vdd pulse_hold tpulse={tp_ratrim_hold_1} rest=0
xratrim_pdly2_1_code00 vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code00} rest=0 s0=0 s1=0
xratrim_pdly2_1_code01 vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code01} rest=0 s0=1 s1=0
xratrim_pdly2_1_code10 vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code10} rest=0 s0=0 s1=1
xratrim_pdly2_1_code11 vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code11} rest=0 s0=1 s1=1
xratrim_dly_s4_1_low vdd pulse_dly_s4 tpulse={tp_ratrim_dly_s4_1_low} rest=1
xratrim_hold_1_low vdd pulse_hold tpulse={tp_ratrim_hold_1_low} rest=1
xratrim_pdly2_1_code00_low vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code00_low} rest=1 s0=0 s1=0
xratrim_pdly2_1_code01_low vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code01_low} rest=1 s0=1 s1=0
xratrim_pdly2_1_code10_low vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code10_low} rest=1 s0=0 s1=1
xratrim_pdly2_1_code11_low vdd pulse_pdly2 tpulse={tp_ratrim_pdly2_1_code11_low} rest=1 s0=1 s1=1

* A pulse of 10 ns ends at 11 ns, and the slowest edge has reached X 2 ns later. The largest
* step is the characteriser's for its pulse runs.
.tran 5p 17n 0 20p

.control
set num_threads=1
* SEARCH
* Every case narrows its own pulse from 5 ns in steps of 800 ps until its delay leaves 5%
* of the reference's, then refines below the last pulse that held in steps of 200 ps and
* then 50 ps. A case whose first pulse already fails widens it in steps of 800 ps up to the
* longest pulse and then refines in the same way. The cases run side by side, and a
* finished case keeps its last pulse that held. Pulses of 0.15 ns and less are never tried.
let limit = 0.05
let longest = 10e-9
let finest = 50e-12
foreach case ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11 ratrim_dly_s4_1_low ratrim_hold_1_low ratrim_pdly2_1_code00_low ratrim_pdly2_1_code01_low ratrim_pdly2_1_code10_low ratrim_pdly2_1_code11_low
  let width_$case = 5e-9
  let held_$case = 0
  let failed_$case = 0.15e-9
  let step_$case = 800e-12
  let open_$case = 1
end

* Only the nodes that the measures read are kept, which makes every run faster.
save v(vdd)
foreach case ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11 ratrim_dly_s4_1_low ratrim_hold_1_low ratrim_pdly2_1_code00_low ratrim_pdly2_1_code01_low ratrim_pdly2_1_code10_low ratrim_pdly2_1_code11_low
  save v(x{$case}.a) v(x{$case}.r) v(x{$case}.x) v(x{$case}.y)
end
let open = 12
let pass = 0
while open > 0
  let pass = pass + 1
  if pass > 40
    break
  end
  foreach case ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11 ratrim_dly_s4_1_low ratrim_hold_1_low ratrim_pdly2_1_code00_low ratrim_pdly2_1_code01_low ratrim_pdly2_1_code10_low ratrim_pdly2_1_code11_low
    let width = width_$case
    alterparam tp_$case = $&width
  end
  reset
  run
  let half = v(vdd)[0] / 2

  * MOVE OF EACH SECOND EDGE
  * A pulse that X has not passed on by the time the second edge starts counts as failing,
  * and its delay is not measured. A failed measure keeps the 0 set before it, so a delay
  * that was never measured fails its case too.
  foreach case ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11
    let edge = 1n + width_$case
    let move_$case = 1
    let settled_$case = 0
    let pulsed_$case = 0
    meas tran settled_$case trig v(x{$case}.r) val=$&half fall=1 targ v(x{$case}.y) val=$&half fall=1
    meas tran level_$case find v(x{$case}.x) at=$&edge
    if level_$case > half & settled_$case > 0
      meas tran pulsed_$case trig v(x{$case}.a) val=$&half fall=1 targ v(x{$case}.x) val=$&half fall=1
      if pulsed_$case > 0
        let move_$case = abs(pulsed_$case / settled_$case - 1)
      end
    end
  end
  foreach case ratrim_dly_s4_1_low ratrim_hold_1_low ratrim_pdly2_1_code00_low ratrim_pdly2_1_code01_low ratrim_pdly2_1_code10_low ratrim_pdly2_1_code11_low
    let edge = 1n + width_$case
    let move_$case = 1
    let settled_$case = 0
    let pulsed_$case = 0
    meas tran settled_$case trig v(x{$case}.r) val=$&half rise=1 targ v(x{$case}.y) val=$&half rise=1
    meas tran level_$case find v(x{$case}.x) at=$&edge
    if level_$case < half & settled_$case > 0
      meas tran pulsed_$case trig v(x{$case}.a) val=$&half rise=1 targ v(x{$case}.x) val=$&half rise=1
      if pulsed_$case > 0
        let move_$case = abs(pulsed_$case / settled_$case - 1)
      end
    end
  end

  * NEXT PULSE OF EACH CASE
  let open = 0
  foreach case ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11 ratrim_dly_s4_1_low ratrim_hold_1_low ratrim_pdly2_1_code00_low ratrim_pdly2_1_code01_low ratrim_pdly2_1_code10_low ratrim_pdly2_1_code11_low
    if open_$case > 0
      if move_$case > limit
        let failed_$case = width_$case
      else
        let held_$case = width_$case
      end
      if held_$case > 0
        let width_$case = held_$case - step_$case
        while width_$case < failed_$case + 1e-13
          if step_$case < finest + 1e-13
            let open_$case = 0
            let width_$case = held_$case
            break
          end
          let step_$case = step_$case / 4
          let width_$case = held_$case - step_$case
        end
      else
        if width_$case < longest - 1e-13
          let width_$case = width_$case + step_$case
          if width_$case > longest
            let width_$case = longest
          end
        else
          let open_$case = 0
        end
      end
      let open = open + open_$case
    end
  end
end

* FIGURES
* A case that is still open, or whose widest pulse already failed, prints no figure, so its
* row fails instead of reading 0. The greatest over the codes of ratrim_pdly2_1 needs all four.
foreach case ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11 ratrim_dly_s4_1_low ratrim_hold_1_low ratrim_pdly2_1_code00_low ratrim_pdly2_1_code01_low ratrim_pdly2_1_code10_low ratrim_pdly2_1_code11_low
  let found_$case = 0
  if open_$case = 0 & held_$case > 0
    let found_$case = held_$case * 1e12
    let figure = found_$case
    echo "{$case}_settle_ps = $&figure"
  end
end
foreach cell ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11
  let figure = settled_$cell * 1e12
  if figure > 0
    echo "{$cell}_settled_fall_ps = $&figure"
  end
  let figure = settled_{$cell}_low * 1e12
  if figure > 0
    echo "{$cell}_settled_rise_ps = $&figure"
  end
end

* GREATEST OVER THE CODES
let least = found_ratrim_pdly2_1_code00
let greatest = least
foreach code 01 10 11
  if found_ratrim_pdly2_1_code$code < least
    let least = found_ratrim_pdly2_1_code$code
  end
  if found_ratrim_pdly2_1_code$code > greatest
    let greatest = found_ratrim_pdly2_1_code$code
  end
end
if least > 0
  echo "ratrim_pdly2_1_settle_ps = $&greatest"
end
let least = found_ratrim_pdly2_1_code00_low
let greatest = least
foreach code 01 10 11
  let found = found_ratrim_pdly2_1_code{$code}_low
  if found < least
    let least = found
  end
  if found > greatest
    let greatest = found
  end
end
if least > 0
  echo "ratrim_pdly2_1_low_settle_ps = $&greatest"
end
.endc
.end
