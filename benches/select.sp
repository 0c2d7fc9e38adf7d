Select edges of ratrim_pdly2_1 swept across the A transition, and select changes while A is quiet
* An offset is the time from the 50% point of A to that of the select edge. Offsets are
* 100 ps apart from 0 to 0.4 ns, where the largest excursions lie, and wider apart outside.
* A delay counts from the 50% point of A to the first and to the last crossing of X
* through 50% in the direction of A, so a dip back through 50% shows as a late delay.
* The excursion is the distance of either crossing outside the range of the four
* static codes for the same A edge in the same run.
vsup vdd 0 {vdd}
.param ramp = 0.1n
.param window = 1.6n
.param edge_start = {window + 0.4n}
.param edge_half = {edge_start + ramp / 2}
.param stop = {edge_half + window + 1.5n}

* Fastest select edge for the quiet-A check: the kit's smallest slew index, 18.6 ps
* from 20% to 80%, taken as a ramp of 31 ps from rail to rail.
.param quiet_ramp = 31p
.param quiet_start = 1n

* A EDGES
va_rise a_rise 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd})
va_fall a_fall 0 pwl(0 {vdd} {edge_start} {vdd} {edge_start + ramp} 0)

* ONE SWEPT CELL
* from0, to0, from1, to1 are the levels of S0 and S1 before and after the edge, in VDD.
* The offset is also held on a node for the control section.
.subckt probe a vdd params: offset=0 from0=0 to0=0 from1=0 to1=0
vs0 s0 0 pwl(0 {from0 * vdd} {edge_half + offset - ramp / 2} {from0 * vdd} {edge_half + offset + ramp / 2} {to0 * vdd})
vs1 s1 0 pwl(0 {from1 * vdd} {edge_half + offset - ramp / 2} {from1 * vdd} {edge_half + offset + ramp / 2} {to1 * vdd})
voffset offset 0 {offset}
xcell a s0 s1 x vdd 0 ratrim_pdly2_1
cload x 0 10f
.ends

* ONE CASE OVER THE WINDOW
.subckt sweep a vdd params: from0=0 to0=0 from1=0 to1=0
xp0 a vdd probe offset={-window} from0={from0} to0={to0} from1={from1} to1={to1}
xp1 a vdd probe offset=-1.1n from0={from0} to0={to0} from1={from1} to1={to1}
xp2 a vdd probe offset=-0.7n from0={from0} to0={to0} from1={from1} to1={to1}
xp3 a vdd probe offset=-0.4n from0={from0} to0={to0} from1={from1} to1={to1}
xp4 a vdd probe offset=-0.2n from0={from0} to0={to0} from1={from1} to1={to1}
xp5 a vdd probe offset=0 from0={from0} to0={to0} from1={from1} to1={to1}
xp6 a vdd probe offset=0.1n from0={from0} to0={to0} from1={from1} to1={to1}
xp7 a vdd probe offset=0.2n from0={from0} to0={to0} from1={from1} to1={to1}
xp8 a vdd probe offset=0.3n from0={from0} to0={to0} from1={from1} to1={to1}
xp9 a vdd probe offset=0.4n from0={from0} to0={to0} from1={from1} to1={to1}
xp10 a vdd probe offset=0.6n from0={from0} to0={to0} from1={from1} to1={to1}
xp11 a vdd probe offset=1n from0={from0} to0={to0} from1={from1} to1={to1}
xp12 a vdd probe offset={window} from0={from0} to0={to0} from1={from1} to1={to1}
.ends

* SWEPT CASES
* Named by the switching pin, its direction, the level of the other pin and the A edge.
xs0up0rise a_rise vdd sweep from0=0 to0=1 from1=0 to1=0
xs0up1rise a_rise vdd sweep from0=0 to0=1 from1=1 to1=1
xs0down0rise a_rise vdd sweep from0=1 to0=0 from1=0 to1=0
xs0down1rise a_rise vdd sweep from0=1 to0=0 from1=1 to1=1
xs1up0rise a_rise vdd sweep from0=0 to0=0 from1=0 to1=1
xs1up1rise a_rise vdd sweep from0=1 to0=1 from1=0 to1=1
xs1down0rise a_rise vdd sweep from0=0 to0=0 from1=1 to1=0
xs1down1rise a_rise vdd sweep from0=1 to0=1 from1=1 to1=0
xs0up0fall a_fall vdd sweep from0=0 to0=1 from1=0 to1=0
xs0up1fall a_fall vdd sweep from0=0 to0=1 from1=1 to1=1
xs0down0fall a_fall vdd sweep from0=1 to0=0 from1=0 to1=0
xs0down1fall a_fall vdd sweep from0=1 to0=0 from1=1 to1=1
xs1up0fall a_fall vdd sweep from0=0 to0=0 from1=0 to1=1
xs1up1fall a_fall vdd sweep from0=1 to0=1 from1=0 to1=1
xs1down0fall a_fall vdd sweep from0=0 to0=0 from1=1 to1=0
xs1down1fall a_fall vdd sweep from0=1 to0=1 from1=1 to1=0

* STATIC CODES (S1 S0)
xcode00rise a_rise 0 0 x_code00rise vdd 0 ratrim_pdly2_1
xcode01rise a_rise vdd 0 x_code01rise vdd 0 ratrim_pdly2_1
xcode10rise a_rise 0 vdd x_code10rise vdd 0 ratrim_pdly2_1
xcode11rise a_rise vdd vdd x_code11rise vdd 0 ratrim_pdly2_1
xcode00fall a_fall 0 0 x_code00fall vdd 0 ratrim_pdly2_1
xcode01fall a_fall vdd 0 x_code01fall vdd 0 ratrim_pdly2_1
xcode10fall a_fall 0 vdd x_code10fall vdd 0 ratrim_pdly2_1
xcode11fall a_fall vdd vdd x_code11fall vdd 0 ratrim_pdly2_1
ccode00rise x_code00rise 0 10f
ccode01rise x_code01rise 0 10f
ccode10rise x_code10rise 0 10f
ccode11rise x_code11rise 0 10f
ccode00fall x_code00fall 0 10f
ccode01fall x_code01fall 0 10f
ccode10fall x_code10fall 0 10f
ccode11fall x_code11fall 0 10f

* QUIET A
* Every change from one code to another, both pins at once where both differ.
.subckt change a vdd params: from0=0 to0=0 from1=0 to1=0
vs0 s0 0 pwl(0 {from0 * vdd} {quiet_start} {from0 * vdd} {quiet_start + quiet_ramp} {to0 * vdd})
vs1 s1 0 pwl(0 {from1 * vdd} {quiet_start} {from1 * vdd} {quiet_start + quiet_ramp} {to1 * vdd})
xcell a s0 s1 x vdd 0 ratrim_pdly2_1
cload x 0 10f
.ends

.subckt quiet a vdd
xc00to01 a vdd change from0=0 to0=1 from1=0 to1=0
xc00to10 a vdd change from0=0 to0=0 from1=0 to1=1
xc00to11 a vdd change from0=0 to0=1 from1=0 to1=1
xc01to00 a vdd change from0=1 to0=0 from1=0 to1=0
xc01to10 a vdd change from0=1 to0=0 from1=0 to1=1
xc01to11 a vdd change from0=1 to0=1 from1=0 to1=1
xc10to00 a vdd change from0=0 to0=0 from1=1 to1=0
xc10to01 a vdd change from0=0 to0=1 from1=1 to1=0
xc10to11 a vdd change from0=0 to0=1 from1=1 to1=1
xc11to00 a vdd change from0=1 to0=0 from1=1 to1=0
xc11to01 a vdd change from0=1 to0=1 from1=1 to1=0
xc11to10 a vdd change from0=1 to0=0 from1=1 to1=1
.ends

xquiet0 0 vdd quiet
xquiet1 vdd vdd quiet

* The print step also caps the time step. At 100 ps the quiet-A figure at the fast corner
* moves by 6%.
.tran 50p {stop}

.control
set num_threads=1

* Only the nets that are measured are kept, because a lookup among the thousands of
* inner nets makes every measure slow.
save vdd a_rise a_fall
foreach edge rise fall
  foreach code 00 01 10 11
    save x_code{$code}{$edge}
  end
  foreach pin s0 s1
    foreach direction up down
      foreach other 0 1
        foreach member 0 1 2 3 4 5 6 7 8 9 10 11 12
          save x{$pin}{$direction}{$other}{$edge}.xp{$member}.x x{$pin}{$direction}{$other}{$edge}.xp{$member}.offset
        end
      end
    end
  end
end
foreach level 0 1
  foreach change 00to01 00to10 00to11 01to00 01to10 01to11 10to00 10to01 10to11 11to00 11to01 11to10
    save xquiet{$level}.xc{$change}.x
  end
end

run
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]

* A failed measure keeps the value set before it, so -1 s marks a delay that was never
* measured and the excursion is then left unprinted.
let lost = -1
let complete = 1

* STATIC RANGE FOR EACH A EDGE
let fastest = vector(2)
let slowest = vector(2)
let side = 0
foreach edge rise fall
  let fastest[side] = 1
  let slowest[side] = 0
  foreach code 00 01 10 11
    let found = lost
    meas tran found trig v(a_{$edge}) val=$&half $edge=1 targ v(x_code{$code}{$edge}) val=$&half $edge=1
    if found <> lost
      let value = found * 1e12
      echo "ratrim_pdly2_1_code{$code}_{$edge}_ps = $&value"
      if found < fastest[side]
        let fastest[side] = found
      end
      if found > slowest[side]
        let slowest[side] = found
      end
    else
      let complete = 0
    end
  end
  let side = side + 1
end

* The sweep covers the transition only when its earliest and latest offsets both reach
* past the slowest code.
let earliest = v(xs0up0rise.xp0.offset)[0]
let latest = v(xs0up0rise.xp12.offset)[0]
if complete = 1
  if slowest[0] > -earliest | slowest[1] > -earliest | slowest[0] > latest | slowest[1] > latest
    echo "select window shorter than the slowest static delay"
    let complete = 0
  end
end

* SWEEP
* X must end past 50% in the direction of A. Otherwise a crossing may lie beyond the end
* of the run, and the excursion is left unprinted.
let worst = 0
let worst_offset = 0
set worst_case = none
let final = length(time) - 1
let unsettled = 0
let side = 0
foreach edge rise fall
  let low = fastest[side]
  let high = slowest[side]
  let sense = 1 - 2 * side
  foreach pin s0 s1
    foreach direction up down
      foreach other 0 1
        foreach member 0 1 2 3 4 5 6 7 8 9 10 11 12
          set output = x{$pin}{$direction}{$other}{$edge}.xp{$member}.x
          set offset = x{$pin}{$direction}{$other}{$edge}.xp{$member}.offset
          let first = lost
          let last = lost
          meas tran first trig v(a_{$edge}) val=$&half $edge=1 targ v($output) val=$&half $edge=1
          meas tran last trig v(a_{$edge}) val=$&half $edge=1 targ v($output) val=$&half $edge=last
          if sense * (v($output)[final] - half) < 0
            let unsettled = 1
          end
          if first = lost | last = lost
            let complete = 0
          else
            let excursion = 0
            if low - first > excursion
              let excursion = low - first
            end
            if last - high > excursion
              let excursion = last - high
            end
            if excursion > worst
              let worst = excursion
              let worst_offset = v($offset)[0]
              set worst_case = "$pin $direction, other select at $other, input $edge"
            end
          end
        end
      end
    end
  end
  let side = side + 1
end

if unsettled = 1
  echo "select run ends before X reaches its new level"
  let complete = 0
end

if complete = 1
  let value = worst * 1e12
  echo "ratrim_pdly2_1_select_excursion_ps = $&value"
  let value = worst_offset * 1e12
  echo "ratrim_pdly2_1_select_worst_offset_ps = $&value"
  echo "worst select edge: $worst_case"
end

* QUIET A
let glitch = 0
foreach level 0 1
  let rail = $level * supply
  foreach change 00to01 00to10 00to11 01to00 01to10 01to11 10to00 10to01 10to11 11to00 11to01 11to10
    set node = xquiet{$level}.xc{$change}.x
    let swing = vecmax(abs(v($node) - rail))
    if swing > glitch
      let glitch = swing
    end
  end
end
let value = 100 * glitch / supply
echo "ratrim_pdly2_1_quiet_glitch_pct = $&value"
.endc
.end
