Capacitance of A of the release-1 cells, charge over swing on a 0.0966 ns ramp with X unloaded
* Each cell has an instance for each edge, each with an A source and a supply of its own, and
* the selects of ratrim_pdly2_1 are low, as in the pin capacitance runs of the characteriser.
* One A source rises and the other falls at 0.5 ns, on a straight ramp of 0.161 ns (0.0966 ns
* from 20% to 80%), so each edge starts from the DC state of its input. The window of 8.161 ns
* is the longest of the characteriser's, that of the slow corner, so the charge has stopped
* at every corner.
.param edge_start=0.5n ramp=0.161n window=8.161n
.csparam edge_start={edge_start}
.csparam window={window}

* INPUTS
va_rise_ratrim_hold_1 a_rise_ratrim_hold_1 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd})
va_fall_ratrim_hold_1 a_fall_ratrim_hold_1 0 pwl(0 {vdd} {edge_start} {vdd} {edge_start + ramp} 0)
va_rise_ratrim_dly_s4_1 a_rise_ratrim_dly_s4_1 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd})
va_fall_ratrim_dly_s4_1 a_fall_ratrim_dly_s4_1 0 pwl(0 {vdd} {edge_start} {vdd} {edge_start + ramp} 0)
va_rise_ratrim_pdly2_1 a_rise_ratrim_pdly2_1 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd})
va_fall_ratrim_pdly2_1 a_fall_ratrim_pdly2_1 0 pwl(0 {vdd} {edge_start} {vdd} {edge_start + ramp} 0)

* SUPPLIES
vsup_rise_ratrim_hold_1 vdd_rise_ratrim_hold_1 0 {vdd}
vsup_fall_ratrim_hold_1 vdd_fall_ratrim_hold_1 0 {vdd}
vsup_rise_ratrim_dly_s4_1 vdd_rise_ratrim_dly_s4_1 0 {vdd}
vsup_fall_ratrim_dly_s4_1 vdd_fall_ratrim_dly_s4_1 0 {vdd}
vsup_rise_ratrim_pdly2_1 vdd_rise_ratrim_pdly2_1 0 {vdd}
vsup_fall_ratrim_pdly2_1 vdd_fall_ratrim_pdly2_1 0 {vdd}

* CELLS
xhold_rise a_rise_ratrim_hold_1 x_rise_ratrim_hold_1 vdd_rise_ratrim_hold_1 0 ratrim_hold_1
xhold_fall a_fall_ratrim_hold_1 x_fall_ratrim_hold_1 vdd_fall_ratrim_hold_1 0 ratrim_hold_1
xladder_rise a_rise_ratrim_dly_s4_1 x_rise_ratrim_dly_s4_1 vdd_rise_ratrim_dly_s4_1 0 ratrim_dly_s4_1
xladder_fall a_fall_ratrim_dly_s4_1 x_fall_ratrim_dly_s4_1 vdd_fall_ratrim_dly_s4_1 0 ratrim_dly_s4_1
xprogrammable_rise a_rise_ratrim_pdly2_1 0 0 x_rise_ratrim_pdly2_1 vdd_rise_ratrim_pdly2_1 0 ratrim_pdly2_1
xprogrammable_fall a_fall_ratrim_pdly2_1 0 0 x_fall_ratrim_pdly2_1 vdd_fall_ratrim_pdly2_1 0 ratrim_pdly2_1

.tran 5p 8.761n 0 30p

.control
set num_threads=1
run
let window_end = edge_start + window

* A failed measure keeps the value set before it, so 1 C marks a charge that was never
* measured and the cell's figures are left unprinted.
let lost = 1

* CHARGE OF EVERY EDGE
* The charge is read off the running trapezoidal integral of the source current. The integ
* measure of ngspice 45 is not used because it puts its value at the window start in place
* of the first time point after it, which drops the first step of a ramp on a breakpoint.
foreach cell ratrim_hold_1 ratrim_dly_s4_1 ratrim_pdly2_1
  let charge_rise = integ(i(va_rise_{$cell}))
  let charge_fall = integ(i(va_fall_{$cell}))
  let rise_start_$cell = lost
  let rise_end_$cell = lost
  let fall_start_$cell = lost
  let fall_end_$cell = lost
  meas tran rise_start_$cell find charge_rise at=$&edge_start
  meas tran rise_end_$cell find charge_rise at=$&window_end
  meas tran fall_start_$cell find charge_fall at=$&edge_start
  meas tran fall_end_$cell find charge_fall at=$&window_end
  if rise_start_$cell <> lost & rise_end_$cell <> lost & fall_start_$cell <> lost & fall_end_$cell <> lost
    let swing = v(vdd_rise_{$cell})[0]
    let cap_rise = (rise_start_$cell - rise_end_$cell) / swing * 1e15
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
