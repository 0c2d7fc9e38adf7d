Propagation delay of the release-1 cells beside sg13g2_buf_1, 0.1 ns input ramp, 10 fF load
* A rises at 1 ns and falls 10 ns later. The fall delay of a single-source cell is then still
* up to 0.5% short of a fall from a long high level, which the rise-fall ratios accept.
* ratrim_pdly2_1 runs at every select code, named S1 S0.
vsup vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)

* CELLS
xbuf x_sg13g2_buf_1 a vdd 0 sg13g2_buf_1
xhold a x_ratrim_hold_1 vdd 0 ratrim_hold_1
xladder a x_ratrim_dly_s4_1 vdd 0 ratrim_dly_s4_1
xcode00 a 0 0 x_ratrim_pdly2_1_code00 vdd 0 ratrim_pdly2_1
xcode01 a vdd 0 x_ratrim_pdly2_1_code01 vdd 0 ratrim_pdly2_1
xcode10 a 0 vdd x_ratrim_pdly2_1_code10 vdd 0 ratrim_pdly2_1
xcode11 a vdd vdd x_ratrim_pdly2_1_code11 vdd 0 ratrim_pdly2_1

* LOADS
cbuf x_sg13g2_buf_1 0 10f
chold x_ratrim_hold_1 0 10f
cladder x_ratrim_dly_s4_1 0 10f
ccode00 x_ratrim_pdly2_1_code00 0 10f
ccode01 x_ratrim_pdly2_1_code01 0 10f
ccode10 x_ratrim_pdly2_1_code10 0 10f
ccode11 x_ratrim_pdly2_1_code11 0 10f

.tran 5p 16n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* A failed measure keeps the value set before it, so -1 s marks a delay that was never
* measured and every figure that needs it is left unprinted.
let lost = -1

* DELAY OF EVERY INSTANCE
foreach cell sg13g2_buf_1 ratrim_hold_1 ratrim_dly_s4_1 ratrim_pdly2_1_code00 ratrim_pdly2_1_code01 ratrim_pdly2_1_code10 ratrim_pdly2_1_code11
  let rise_$cell = lost
  let fall_$cell = lost
  meas tran rise_$cell trig v(a) val=$&half rise=1 targ v(x_{$cell}) val=$&half rise=1
  meas tran fall_$cell trig v(a) val=$&half fall=1 targ v(x_{$cell}) val=$&half fall=1
  if rise_$cell <> lost
    let value = rise_$cell * 1e12
    echo "{$cell}_rise_ps = $&value"
  end
  if fall_$cell <> lost
    let value = fall_$cell * 1e12
    echo "{$cell}_fall_ps = $&value"
  end

  * greater edge over the lesser
  if rise_$cell > 0 & fall_$cell > 0
    let ratio = rise_$cell / fall_$cell
    if ratio < 1
      let ratio = 1 / ratio
    end
    echo "{$cell}_rise_fall_ratio = $&ratio"
  end
end

* DELAY ADDED OVER THE BUFFER
if rise_ratrim_hold_1 <> lost & fall_ratrim_hold_1 <> lost & rise_sg13g2_buf_1 <> lost & fall_sg13g2_buf_1 <> lost
  let added = rise_ratrim_hold_1 - rise_sg13g2_buf_1
  let added_fall = fall_ratrim_hold_1 - fall_sg13g2_buf_1
  if added_fall < added
    let added = added_fall
  end
  let value = added * 1e12
  echo "ratrim_hold_1_added_ps = $&value"
end

* LADDER STEP FROM HOLD_1 TO DLY_S4_1
if rise_ratrim_dly_s4_1 <> lost & fall_ratrim_dly_s4_1 <> lost & rise_ratrim_hold_1 > 0 & fall_ratrim_hold_1 > 0
  let ratio = rise_ratrim_dly_s4_1 / rise_ratrim_hold_1
  let ratio_fall = fall_ratrim_dly_s4_1 / fall_ratrim_hold_1
  if ratio_fall < ratio
    let ratio = ratio_fall
  end
  echo "ratrim_dly_s4_1_ladder_ratio = $&ratio"
end
.endc
.end
