Load step and EN_FBPEC toggle of ldo_fbpec
* signoff supplies the models, the temperature, the cells, vdd and en.
* The first load step is taken at EN_FBPEC = en, and the run then repeats
* it at EN_FBPEC low and toggles EN_FBPEC at three loads. Those follow the
* deck's own parameters, which alterparam sets for each part, so that no
* parameter from signoff is overridden. en = 1 is the default for a run
* by hand; signoff's own .param line comes after it and wins.

.param en=1
.param load_base=0 load_peak=1m load_rise=10u load_fall=210u
.param enable_start={en} fall_one=1 rise_one=2 fall_two=3 rise_two=4

* EN_FBPEC: from enable_start, two falls and two rises of 10 ns each
VIN vin 0 dc {vdd}
VEN en 0 dc {enable_start*vdd} pwl(0 {enable_start*vdd} {fall_one} {enable_start*vdd}
+ {fall_one+10n} 0 {rise_one} 0 {rise_one+10n} {vdd} {fall_two} {vdd} {fall_two+10n} 0
+ {rise_two} 0 {rise_two+10n} {vdd})
VREF vref 0 dc 0.5625
xdut vin 0 vout vsense vref en ldo_fbpec
VSENSE vout vsense dc 0

* Load sink with compliance, its reference a ramp of 1 us each way
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {load_base} pwl(0 {load_base} {load_rise} {load_base}
+ {load_rise+1u} {load_peak} {load_fall} {load_peak} {load_fall+1u} {load_base})
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD vout load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14
+ v(xdut.gate)=0.8 v(xdut.x)=0.84 v(vout)=0.9

* The integration method is set for each part below. With ngspice's
* default tolerances and its SPARSE solver the runs stopped with a time
* step too small at every corner. Less added conductance (gmin), a
* stricter truncation error (trtol) and the KLU solver carry the load
* steps through; both parts need a shorter longest step as well (below).
.options reltol=1e-4 gmin=1e-13 trtol=1 klu

.control
set num_threads=1
optran 1 1 1 0 0 0
define gate_in_band(gate, supply) (gate ge 0.2) & (supply - gate ge 0.05)
define larger(first, second) (first ge second) * first + (first lt second) * second

* Readings of a trace between its samples. Interactive meas prints its
* result as "name = value", which signoff would judge, so the figures come
* from vector arithmetic instead.
define point_before(clock, moment) vecmax(vector(length(clock)) * (clock le moment))
define value_at(clock, trace, moment) trace[point_before(clock, moment)] + (trace[point_before(clock, moment) + 1] - trace[point_before(clock, moment)]) * (moment - clock[point_before(clock, moment)]) / (clock[point_before(clock, moment) + 1] - clock[point_before(clock, moment)])
define most(clock, trace, start, end) vecmax(trace - 1e3 * ((clock lt start) | (clock gt end)))
define least(clock, trace, start, end) vecmin(trace + 1e3 * ((clock lt start) | (clock gt end)))

* Share of each time step that a linear trace spends above zero, from its
* values at the two ends of the step
define above_zero(start, end) (start + abs(start) + end + abs(end)) / 2 / (abs(start) + abs(end) + 1e-12)

* Load steps at EN high and at EN low. The loop settles in some tens of
* us, but with EN low VOUT can fall to about 0.1 V and stay out of the
* band for some 20 us, so each edge is followed by 200 us.
set load_rise = 10e-6
set load_fall = 210e-6
set step_stop = 410e-6
foreach part given off
  destroy all
  strcmp part_differs $part off
  if $part_differs = 0
    alterparam enable_start = 0
  end
  alterparam load_base = 0
  alterparam load_peak = 1m
  alterparam load_rise = $load_rise
  alterparam load_fall = $load_fall
  reset
  * The trapezoidal rule: Gear stops at tt where node B rails after the
  * step
  option method=trap
  if $part_differs = 0
    set suffix = "_off"
    set where = "at EN low"
  else
    set suffix = ""
    set where = "at the bench's en"
  end

  * A DC point that Newton's method cannot find is an error here. ngspice
  * would otherwise take the end of a 10 us transient run from zero, and it
  * goes on to the next analysis after a failed .op. destroy all leaves
  * no earlier plot for the check to read.
  op
  let dc_found = 0
  let dc_found = length(v(vin)) gt 0
  if dc_found = 0
    echo "error: .op found no DC point"
    quit 1
  end
  let gate_v = v(xdut.gate)
  let regulating = gate_in_band(v(xdut.gate), v(vin))
  if regulating = 0
    echo "error: pass gate at $&gate_v V is outside 0.2 V to VIN minus 50 mV before the load step $where"
  else
    * At most 0.5 us a step, as in the toggles. With 2 us the load step
    * at ss_cold stopped with a time step too small (trouble at PB) once
    * MPLM was made shorter, though MPLM only hangs on the plate there.
    tran 0.1u $step_stop 0 0.5u
    let vout_before = value_at(time, v(vout), $load_rise)
    let vout_loaded = value_at(time, v(vout), $load_fall)
    let undershoot = (vout_before - least(time, v(vout), $load_rise, $load_fall)) * 1000
    let overshoot = (most(time, v(vout), $load_fall, $step_stop) - vout_loaded) * 1000

    * time outside 0.873 to 0.927 V, with VOUT linear within each step
    let last = length(time) - 1
    let previous = last - 1
    set last = $&last
    set previous = $&previous
    let below = 0.873 - v(vout)
    let above = v(vout) - 0.927
    let step_length = time[1,$last] - time[0,$previous]
    let outside_share = above_zero(below[0,$previous], below[1,$last]) + above_zero(above[0,$previous], above[1,$last])
    let outside = mean(step_length * outside_share) * length(step_length) * 1e6
    echo "undershoot{$suffix}_mv = $&undershoot"
    echo "overshoot{$suffix}_mv = $&overshoot"
    echo "outside{$suffix}_us = $&outside"
  end
end


* EN toggles at a constant load: high through .op, low for 100 us from
* 10 us, high for the time-out window, low for 1 ms, so that the FBPEC's
* inner nodes discharge, and high for the time-out window again. Each
* 10 ns edge is centred on its time; the glitch of an edge counts from
* its start, the delay and the settling from its middle.
define swing(clock, trace, start, end) larger(most(clock, trace, start, end) - value_at(clock, trace, start), value_at(clock, trace, start) - least(clock, trace, start, end))
set timeout = 400
let timeout_s = $timeout * 1e-6
let fall_one = 10e-6
let rise_one = fall_one + 100e-6
let fall_two = rise_one + timeout_s
let rise_two = fall_two + 1e-3
let toggle_stop = rise_two + timeout_s
let fall_one_start = fall_one - 5e-9
let rise_one_start = rise_one - 5e-9
let fall_two_start = fall_two - 5e-9
let rise_two_start = rise_two - 5e-9
set rise_one = "$&rise_one"
set rise_two = "$&rise_two"
set toggle_stop = "$&toggle_stop"
set fall_one_start = "$&fall_one_start"
set rise_one_start = "$&rise_one_start"
set fall_two_start = "$&fall_two_start"
set rise_two_start = "$&rise_two_start"
foreach load 1m 10u 0
  destroy all
  alterparam enable_start = 1
  alterparam fall_one = $fall_one_start
  alterparam rise_one = $rise_one_start
  alterparam fall_two = $fall_two_start
  alterparam rise_two = $rise_two_start
  alterparam load_base = $load
  alterparam load_peak = $load
  alterparam load_rise = 2
  alterparam load_fall = 3
  reset
  * Gear, because the trapezoidal rule rings on node B while the
  * fast-settle switch ties it to C_h, and then stops at the timer's edge
  option method=gear

  op
  let dc_found = 0
  let dc_found = length(v(vin)) gt 0
  if dc_found = 0
    echo "error: .op found no DC point"
    quit 1
  end
  let half = v(vin) / 2
  set half = $&half
  let gate_v = v(xdut.gate)
  let regulating = gate_in_band(v(xdut.gate), v(vin))
  if regulating = 0
    echo "error: pass gate at $&gate_v V is outside 0.2 V to VIN minus 50 mV before the EN toggle at $load A"
  else
    * At most 0.5 us a step. The Schmitt trigger's flip and the edges
    * that follow it take about 1 ns, and with steps of up to 5 us ngspice
    * stopped with a time step too small (trouble at the bias cell's node
    * PB) in some toggles at each corner: after a long step across the
    * edges failed, the smaller ones that followed did not converge
    * either. With 1 us and 0.5 us, every toggle at the three corners ran
    * through in hand runs of this deck.
    tran 0.1u $toggle_stop 0 0.5u

    * VOUT's largest excursion either way from its value at the start of
    * each edge, up to the next edge
    let fall_first = swing(time, v(vout), $fall_one_start, $rise_one_start) * 1000
    let rise_short = swing(time, v(vout), $rise_one_start, $fall_two_start) * 1000
    let fall_second = swing(time, v(vout), $fall_two_start, $rise_two_start) * 1000
    let rise_long = swing(time, v(vout), $rise_two_start, $toggle_stop) * 1000
    let fall_glitch = larger(fall_first, fall_second)
    let glitch = larger(larger(fall_glitch, rise_short), rise_long)
    echo "en_fall_{$load}_mv = $&fall_glitch"
    echo "en_rise_short_{$load}_mv = $&rise_short"
    echo "en_rise_{$load}_mv = $&rise_long"
    strcmp not_full_load $load 1m
    if $not_full_load = 0
      echo "en_glitch_mv = $&glitch"
    else
      echo "en_glitch_{$load}_mv = $&glitch"
    end

    * Delay to the switch: the first sample after EN's rising edge at which
    * the switch gate is above vdd/2, and the crossing before it. None
    * within the time-out window means no delay figure, and no settling.
    let switch = v(xdut.xfbpec.sw)
    let index = vector(length(time))
    foreach rise short long
      strcmp not_short $rise short
      if $not_short = 0
        set edge = $rise_one
        set window_end = $fall_two_start
        set suffix = "_short"
      else
        set edge = $rise_two
        set window_end = $toggle_stop
        set suffix = ""
      end
      let in_window = (time ge $edge) & (time le $window_end)
      let switch_start = value_at(time, switch, $edge)
      let switch_high = (switch ge $half) & in_window
      let closed = 0
      if switch_start ge $half
        echo "error: switch gate is above vdd/2 at EN's rising edge at $load A"
      else
        if vecmax(switch_high) = 0
          echo "error: switch gate does not rise through vdd/2 within $timeout us of EN's rising edge at $load A"
        else
          let closed = 1
          let crossed = vecmin(index + 1e9 * (1 - switch_high))
          let crossing = time[crossed - 1] + (time[crossed] - time[crossed - 1]) * ($half - switch[crossed - 1]) / (switch[crossed] - switch[crossed - 1])
          let delay = (crossing - $edge) * 1e6
          echo "en_delay{$suffix}_{$load}_us = $&delay"
          if $not_full_load = 0
            echo "en_delay{$suffix}_us = $&delay"
          end
        end
      end
    end

    * Settling of nodes A and B after 1 ms low: the last instant after
    * EN's edge at which each is more than 1 mV from its value 1 us before
    * the switch's edge, which already moves them
    if $not_full_load = 0
      echo "en_timeout_us = $timeout"
      if closed = 1
        let settled = crossing - 1e-6
        let before_close = (time ge $rise_two) & (time le settled)
        foreach node a b
          let node_v = v(xdut.xfbpec.{$node})
          let deviation = abs(node_v - value_at(time, node_v, settled))
          let away = (deviation gt 1e-3) & before_close
          let settle = -1
          if vecmax(away) gt 0
            let last_away = vecmax(index * away)
            let crossing_mv = time[last_away] + (time[last_away + 1] - time[last_away]) * (deviation[last_away] - 1e-3) / (deviation[last_away] - deviation[last_away + 1])
            let settle = (crossing_mv - $rise_two) * 1e6
          end
          if settle ge 0
            echo "settle_{$node}_us = $&settle"
          else
            echo "error: node $node was never more than 1 mV from its value at the switch's edge"
          end
        end
      end
    end
  end
end
.endc
.end
