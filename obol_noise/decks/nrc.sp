* Noise rejection curve {{title}}
{{models}}

* tighten the local error control
* The failure times take the same tolerances as the timing decks.
.options reltol=1e-4 trtol=1

* supply and held inputs
vpwr vpwr 0 {{vdd}}
{{sources}}

* cell and load
{{instance}}
cload {{output}} 0 {{load}}

.control
set numdgt=12

* load the curve's fixed values
* Load them before any analysis, so that they stay in the constant plot. Values that must
* outlive an analysis pass through a variable, because destroy all takes the analysis plot's.
{{durations}}
compose shape values {{rest}} 0 {{start}} {{edge}} {{edge}} 0 1
compose peak_place values 0 1 0 0 0 0 0
compose width_place values 0 0 0 0 0 1 0

{{delay}}
{{clock_start}}
* find the resting output and its failure level
alter @{{source}}[pulse] = [ {{rest}} {{rest}} 0 {{edge}} {{edge}} 1 2 ]
op
let curve_steady = v({{output}})
print curve_steady
set upper = 0
if curve_steady gt {{vdd}} / 2
  set upper = 1
end
destroy all
let upper = $upper
if upper
  let level = (1 - {{eta}}) * {{vdd}}
else
  let level = {{eta}} * {{vdd}}
end
let curve_level = level
print curve_level

* bisect heights at the fixed durations, then durations at heights between two of them
* Each bracket starts from the passing end of the last converged bisection of its kind.
let number = 0
let height_low = {{height_floor}}
let duration_low = {{shortest}}
let bottom = 0
let ceiling = 0
let spacing = 0
let longest_fails = 0
let going = 1
while going
  set index = "$&number"
  if number lt {{height_count}}
    let kind = 0
    let fixed = fixed_durations[number]
    let low = height_low
    let high = {{height_top}}
    let resolution = {{height_resolution}}
  else
    let kind = 1
    let fixed = ceiling - (number - {{height_count}} + 1) * spacing
    set rounded = "$&fixed"
    let fixed = $rounded
    let low = duration_low
    let high = {{longest}}
    let resolution = {{duration_resolution}}
  end

  * run both bracket ends, then halve
  * Each midpoint goes through a variable, so it is rounded to six digits.
  let phase = 0
  let steps = 0
  let outcome = 0
  while phase lt 3
    if phase eq 0
      let value = low
    end
    if phase eq 1
      let value = high
    end
    if phase eq 2
      let value = (low + high) / 2
      set rounded = "$&value"
      let value = $rounded
    end
    if kind eq 0
      let height = value
      let duration = fixed
    else
      let height = fixed
      let duration = value
    end

    * shape the pulse
    * Alter the source with a vector, because $& would round a falling peak such as
    * 1.8 - 0.180123 to six digits. The narrowest pulse gets a short top, because a
    * pulse width of 0 lasts the whole run.
    let width = duration - {{edge}}
    if width lt {{shortest_top}}
      let width = {{shortest_top}}
    end
    let peak = {{peak}}
    let pulse_values = shape + peak * peak_place + width * width_place
    alter @{{source}}[pulse] = pulse_values
    let stop = ceil(({{start}} + {{edge}} + duration + arc_settle) / {{grid}} - 1e-6) * {{grid}}
    set rounded = "$&stop"
    let stop = $rounded

    * stop at the failure level
    * The breakpoint stays for later analyses until it is deleted.
    save v({{output}})
    if upper
      stop when v({{output}}) lt $&level
    else
      stop when v({{output}}) gt $&level
    end
    tran {{step}} $&stop 0 {{step}}
    delete all

    * test the output against the failure level
    * Compare with gt, le and ge, because > and < on a let line redirect its output or input.
    if upper
      let failed = vecmin(v({{output}})) le level
    else
      let failed = vecmax(v({{output}})) ge level
    end
    let run_crossing = 0
    if failed
      if upper
        meas tran found when v({{output}})=$&level fall=1
      else
        meas tran found when v({{output}})=$&level rise=1
      end
      let run_crossing = found
    end

    * print the run and whether its stop fired
    let run_kind = kind
    let run_height = height
    let run_duration = duration
    let run_stop = stop
    let run_end = time[length(time) - 1]
    let run_failed = failed
    let run_fired = 0
    if failed
      if run_end lt stop
        let run_fired = 1
      end
    end
    print run_kind
    print run_height
    print run_duration
    print run_stop
    print run_end
    print run_failed
    print run_fired
    print run_crossing
    set outcome_run = 0
    if failed
      set outcome_run = 1
    end
    destroy all
    let failed = $outcome_run

    * move the bracket
    if phase eq 2
      if failed
        let high = value
      else
        let low = value
      end
      let steps = steps + 1
    end
    if phase eq 1
      if failed
        let phase = 2
      else
        let outcome = 2
        let phase = 3
      end
    end
    if phase eq 0
      if failed
        let outcome = 1
        let phase = 3
      else
        let phase = 1
      end
    end

    * end at the resolution or the step limit
    if phase eq 2
      let bracket = high - low
      if bracket le resolution * (1 + {{margin}})
        let phase = 3
      else
        if steps ge {{limit}}
          let outcome = 3
          let phase = 3
        end
      end
    end
  end

  * print the bisection
  let kind_$index = kind
  let fixed_$index = fixed
  let low_$index = low
  let high_$index = high
  let steps_$index = steps
  let outcome_$index = outcome
  print kind_$index
  print fixed_$index
  print low_$index
  print high_$index
  print steps_$index
  print outcome_$index

  * carry the passing end, and end the curve on an outcome that gives no point
  if kind eq 0
    if outcome eq 0
      let height_low = low
    end
    if outcome eq 1
      let going = 0
    end
    if outcome eq 3
      let going = 0
    end
    if number eq 0
      let bottom = high
      let longest_fails = outcome eq 0
    end
  else
    if outcome eq 0
      let duration_low = low
    end
    if outcome eq 3
      let going = 0
    end
  end

  * space the heights of the duration points after the last height
  * Where nothing fails at the longest duration, or the span is within a height resolution, the
  * curve ends here.
  if number eq {{height_count}} - 1
    let ceiling = {{vdd}}
    if outcome eq 0
      if high lt {{vdd}}
        let ceiling = high
      end
    end
    let spacing = (ceiling - bottom) / {{parts}}
    if longest_fails eq 0
      let going = 0
    end
    let span = ceiling - bottom
    if span le {{height_resolution}} * (1 + {{margin}})
      let going = 0
    end
  end
  let number = number + 1
  if number ge {{bisection_count}}
    let going = 0
  end
end
{{clock_end}}
let done_curve = 1
print done_curve
.endc
.end
