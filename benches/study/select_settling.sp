Delay of ratrim_pdly2_1 when the select code changes some time ahead of the A edge
* Each case changes one select pin a lead time ahead of the 50% point of A, between 50%
* points, and compares the delay with that of a copy held at the new code throughout.
* The delay counts to the last crossing of X through 50% in the direction of A.
* A separate copy with S1 rising 200 ps after a falling A gives the waveforms of the
* worst case of the select bench.
vsup vdd 0 {vdd}
.param ramp = 0.1n
.param longest = 8n
.param edge_start = {longest + 0.4n}
.param edge_half = {edge_start + ramp / 2}
.param stop = {edge_half + 3n}

* A EDGES
va_rise a_rise 0 pwl(0 0 {edge_start} 0 {edge_start + ramp} {vdd})
va_fall a_fall 0 pwl(0 {vdd} {edge_start} {vdd} {edge_start + ramp} 0)

* ONE CELL WITH A CODE CHANGE
.subckt probe a vdd params: lead=0 from0=0 to0=0 from1=0 to1=0
vs0 s0 0 pwl(0 {from0 * vdd} {edge_half - lead - ramp / 2} {from0 * vdd} {edge_half - lead + ramp / 2} {to0 * vdd})
vs1 s1 0 pwl(0 {from1 * vdd} {edge_half - lead - ramp / 2} {from1 * vdd} {edge_half - lead + ramp / 2} {to1 * vdd})
xcell a s0 s1 x vdd 0 ratrim_pdly2_1
cload x 0 10f
.ends

* ONE CASE AT EVERY LEAD, AND THE NEW CODE HELD
.subckt case a vdd params: from0=0 to0=0 from1=0 to1=0
xlead500 a vdd probe lead=0.5n from0={from0} to0={to0} from1={from1} to1={to1}
xlead1000 a vdd probe lead=1n from0={from0} to0={to0} from1={from1} to1={to1}
xlead1500 a vdd probe lead=1.5n from0={from0} to0={to0} from1={from1} to1={to1}
xlead2000 a vdd probe lead=2n from0={from0} to0={to0} from1={from1} to1={to1}
xlead3000 a vdd probe lead=3n from0={from0} to0={to0} from1={from1} to1={to1}
xlead4000 a vdd probe lead=4n from0={from0} to0={to0} from1={from1} to1={to1}
xlead6000 a vdd probe lead=6n from0={from0} to0={to0} from1={from1} to1={to1}
xlead8000 a vdd probe lead={longest} from0={from0} to0={to0} from1={from1} to1={to1}
xsettled a vdd probe lead=0 from0={to0} to0={to0} from1={to1} to1={to1}
.ends

* CASES
* Named by the switching pin, its direction, the level of the other pin and the A edge.
xs0up0rise a_rise vdd case from0=0 to0=1 from1=0 to1=0
xs0up1rise a_rise vdd case from0=0 to0=1 from1=1 to1=1
xs0down0rise a_rise vdd case from0=1 to0=0 from1=0 to1=0
xs0down1rise a_rise vdd case from0=1 to0=0 from1=1 to1=1
xs1up0rise a_rise vdd case from0=0 to0=0 from1=0 to1=1
xs1up1rise a_rise vdd case from0=1 to0=1 from1=0 to1=1
xs1down0rise a_rise vdd case from0=0 to0=0 from1=1 to1=0
xs1down1rise a_rise vdd case from0=1 to0=1 from1=1 to1=0
xs0up0fall a_fall vdd case from0=0 to0=1 from1=0 to1=0
xs0up1fall a_fall vdd case from0=0 to0=1 from1=1 to1=1
xs0down0fall a_fall vdd case from0=1 to0=0 from1=0 to1=0
xs0down1fall a_fall vdd case from0=1 to0=0 from1=1 to1=1
xs1up0fall a_fall vdd case from0=0 to0=0 from1=0 to1=1
xs1up1fall a_fall vdd case from0=1 to0=1 from1=0 to1=1
xs1down0fall a_fall vdd case from0=0 to0=0 from1=1 to1=0
xs1down1fall a_fall vdd case from0=1 to0=1 from1=1 to1=0

* WAVEFORMS
* S1 rises 200 ps after the 50% point of a falling A, with S0 at 0, beside code 00 held.
xwave a_fall vdd probe lead=-0.2n from0=0 to0=0 from1=0 to1=1
xwave00 a_fall 0 0 x_wave00 vdd 0 ratrim_pdly2_1
cwave00 x_wave00 0 10f

.tran 20p {stop}

.control
set num_threads=1
save vdd a_rise a_fall xwave.s1 xwave.x xwave.xcell.s1b xwave.xcell.pl xwave.xcell.m x_wave00 xwave00.pl
foreach edge rise fall
  foreach pin s0 s1
    foreach direction up down
      foreach other 0 1
        foreach lead 500 1000 1500 2000 3000 4000 6000 8000
          save x{$pin}{$direction}{$other}{$edge}.xlead{$lead}.x
        end
        save x{$pin}{$direction}{$other}{$edge}.xsettled.x
      end
    end
  end
end

run
let half = v(vdd)[0] / 2
let lost = -1

* DELAY AT EVERY LEAD
* Printed as the delay and as its change against the new code held, both in ps.
foreach edge rise fall
  foreach pin s0 s1
    foreach direction up down
      foreach other 0 1
        set case = {$pin}{$direction}{$other}{$edge}
        let settled = lost
        meas tran settled trig v(a_{$edge}) val=$&half $edge=1 targ v(x{$case}.xsettled.x) val=$&half $edge=last
        let value = settled * 1e12
        echo "settle_{$case}_held_ps = $&value"
        foreach lead 500 1000 1500 2000 3000 4000 6000 8000
          let delay = lost
          meas tran delay trig v(a_{$edge}) val=$&half $edge=1 targ v(x{$case}.xlead{$lead}.x) val=$&half $edge=last
          if delay <> lost & settled <> lost
            let value = delay * 1e12
            let change = (delay - settled) * 1e12
            echo "settle_{$case}_lead{$lead}_ps = $&value"
            echo "settle_{$case}_lead{$lead}_change_ps = $&change"
          end
        end
      end
    end
  end
end

* WAVEFORMS
* Times count from the 50% point of A.
meas tran a_half when v(a_fall)=$&half fall=1
let window_start = a_half
let window_end = a_half + 1.5e-9
meas tran pl_least min v(xwave.xcell.pl) from=$&window_start to=$&window_end
meas tran pl_least_time min_at v(xwave.xcell.pl) from=$&window_start to=$&window_end
meas tran pl_held_least min v(xwave00.pl) from=$&window_start to=$&window_end
let value = (pl_least_time - a_half) * 1e12
echo "wave_pl_least_v = $&pl_least"
echo "wave_pl_least_at_ps = $&value"
echo "wave_pl_held_least_v = $&pl_held_least"
let step = 50e-12
let time_point = a_half
while time_point < window_end
  let point = time_point - a_half
  let at_ps = point * 1e12
  meas tran wave_s1b find v(xwave.xcell.s1b) at=$&time_point
  meas tran wave_pl find v(xwave.xcell.pl) at=$&time_point
  meas tran wave_m find v(xwave.xcell.m) at=$&time_point
  meas tran wave_x find v(xwave.x) at=$&time_point
  meas tran wave_x00 find v(x_wave00) at=$&time_point
  echo "wave $&at_ps ps: s1b $&wave_s1b pl $&wave_pl m $&wave_m x $&wave_x x00 $&wave_x00"
  let time_point = time_point + step
end
.endc
.end
