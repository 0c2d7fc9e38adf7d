Capacitance of A of the release-1 cells, charge over swing on a 0.0966 ns ramp with X unloaded
* Every cell has an instance, A source and supply of its own, and the selects of ratrim_pdly2_1
* are low, as in the pin capacitance runs of the characteriser.
* A rises at 0.5 ns on a straight ramp of 0.161 ns (0.0966 ns from 20% to 80%) and falls one
* window of 3.161 ns later. Each edge's charge is taken over its whole window.
.param edge_start=0.5n ramp=0.161n window=3.161n
.csparam edge_start={edge_start}
.csparam window={window}

* INPUTS
va_ratrim_hold_1 a_ratrim_hold_1 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd} {edge_start + window} {vdd} {edge_start + window + ramp} 0)
va_ratrim_dly_s4_1 a_ratrim_dly_s4_1 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd} {edge_start + window} {vdd} {edge_start + window + ramp} 0)
va_ratrim_pdly2_1 a_ratrim_pdly2_1 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd} {edge_start + window} {vdd} {edge_start + window + ramp} 0)

* SUPPLIES
vsup_ratrim_hold_1 vdd_ratrim_hold_1 0 {vdd}
vsup_ratrim_dly_s4_1 vdd_ratrim_dly_s4_1 0 {vdd}
vsup_ratrim_pdly2_1 vdd_ratrim_pdly2_1 0 {vdd}

* CELLS
xhold a_ratrim_hold_1 x_ratrim_hold_1 vdd_ratrim_hold_1 0 ratrim_hold_1
xladder a_ratrim_dly_s4_1 x_ratrim_dly_s4_1 vdd_ratrim_dly_s4_1 0 ratrim_dly_s4_1
xprogrammable a_ratrim_pdly2_1 0 0 x_ratrim_pdly2_1 vdd_ratrim_pdly2_1 0 ratrim_pdly2_1

.tran 5p 7.822n 0 30p

.control
set num_threads=1
run
let fall_start = edge_start + window
let fall_end = edge_start + 2 * window

* A failed measure keeps the value set before it, so 1 C marks a charge that was never
* measured and the cell's figures are left unprinted.
let lost = 1

* CHARGE OF EVERY EDGE
* The charge is read off the running trapezoidal integral of the source current. The integ
* measure of ngspice 45 is not used because it puts its value at the window start in place
* of the first time point after it. The fall window starts just after the A breakpoint by
* rounding, so that measure drops the first step of the fall ramp, up to 2% of the charge.
foreach cell ratrim_hold_1 ratrim_dly_s4_1 ratrim_pdly2_1
  let charge = integ(i(va_{$cell}))
  let rise_start_$cell = lost
  let fall_start_$cell = lost
  let fall_end_$cell = lost
  meas tran rise_start_$cell find charge at=$&edge_start
  meas tran fall_start_$cell find charge at=$&fall_start
  meas tran fall_end_$cell find charge at=$&fall_end
  if rise_start_$cell <> lost & fall_start_$cell <> lost & fall_end_$cell <> lost
    let swing = v(vdd_{$cell})[0]
    let cap_rise = (rise_start_$cell - fall_start_$cell) / swing * 1e15
    let cap_fall = (fall_end_$cell - fall_start_$cell) / swing * 1e15
    echo "{$cell}_a_rise_ff = $&cap_rise"
    echo "{$cell}_a_fall_ff = $&cap_fall"

    * GREATER EDGE
    if cap_rise > 0 & cap_fall > 0
      let cap = cap_rise
      if cap_fall > cap
        let cap = cap_fall
      end
      echo "{$cell}_a_ff = $&cap"
    else
      echo "{$cell}: A draws no charge on one of its edges"
    end
  end
end
.endc
.end
