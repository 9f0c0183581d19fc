* Noise bisections {{title}}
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

* load the bisections
* Load them before any analysis, so that they stay in the constant plot. Values that must
* outlive an analysis pass through a variable, because destroy all takes the analysis plot's.
{{vectors}}

{{delay}}
{{clock_start}}
let job = 0
while job < {{count}}
  let rest = rests[job]
  let peak = peaks[job]
  let low = lows[job]
  let high = highs[job]
  set index = "$&job"

  * find the resting output and its failure level
  alter @{{source}}[pulse] = [ $&rest $&rest 0 {{edge}} {{edge}} 1 2 ]
  op
  let resting = v({{output}})
  let above = resting gt {{vdd}} / 2
  set steady = "$&resting"
  set upper = 0
  if above
    set upper = 1
  end
  destroy all
  let steady = $steady
  let upper = $upper
  if upper
    let level = (1 - {{eta}}) * {{vdd}}
  else
    let level = {{eta}} * {{vdd}}
  end

  * run both bracket ends, then halve
  * Each midpoint goes through a variable, so it is rounded to the six digits that alter passes.
  let phase = 0
  let steps = 0
  let outcome = 0
  while phase lt 3
    if phase eq 0
      let duration = low
    end
    if phase eq 1
      let duration = high
    end
    if phase eq 2
      let duration = (low + high) / 2
      set rounded = "$&duration"
      let duration = $rounded
    end
    * give the narrowest pulse a short top, because a pulse width of 0 lasts the whole run
    let width = duration - {{edge}}
    if width lt {{top}}
      let width = {{top}}
    end
    let stop = ceil(({{start}} + {{edge}} + duration + arc_settle) / {{grid}} - 1e-6) * {{grid}}
    set rounded = "$&stop"
    let stop = $rounded
    alter @{{source}}[pulse] = [ $&rest $&peak {{start}} {{edge}} {{edge}} $&width 1 ]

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
        let high = duration
      else
        let low = duration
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
      if bracket le {{resolution}} * (1 + {{margin}})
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
  let steady_$index = steady
  let level_$index = level
  let low_$index = low
  let high_$index = high
  let steps_$index = steps
  let outcome_$index = outcome
  print steady_$index
  print level_$index
  print low_$index
  print high_$index
  print steps_$index
  print outcome_$index
  let job = job + 1
end
{{clock_end}}
let done_bisections = job
print done_bisections
.endc
.end
