.control
save q vdda

* SEARCH SETTINGS
* Every step restarts the transient from the operating point with the new trim and takes the
* decision 30 ns after the second evaluating edge. The cal lines start settled at the operating
* point, and reading after the eighth edge gave the same flip points in ten samples at three
* times the run time. Ten halvings of 32 mV leave a bracket of 0.031 mV, and the flip point is
* its middle. A 2 ns step limit gives the same flip points as 0.2 ns in a sixth of the time.
* ngspice reads a word that follows a blank and starts with a dollar sign as a comment in an
* included file, so the commands here take vectors by name, not by substitution.
let i0 = 31.25e-6
let amps_per_mv = 1e-7
let range_mv = 16
let steps = 10
let half = 0
let qend = 0
let above = 0
let sign = 1
let lo = 0
let hi = 0
let mid = 0
let probe = 0
let ia_val = 0
let ib_val = 0
let k = 0
let first_mv = 0
let second_mv = 0
let failed = 0
let runs = 0

* The first pass puts I0 + dI/2 on cala, the swapped pass puts it on calb. q is high when cala
* carries more, so q rises with the trim in the first pass and falls with it in the second.
foreach pass 1 2
  let sign = 3 - 2*$pass
  let lo = -range_mv
  let hi = range_mv
  let k = 0
  while k lt steps + 2

    * An end that never moved is decided once more, so a flip point outside the range
    * fails the run instead of reading as the range limit.
    let probe = 1
    if k lt steps
      let mid = (lo + hi)/2
    end
    if k eq steps
      let mid = hi
      let probe = hi eq range_mv
    end
    if k eq steps + 1
      let mid = lo
      let probe = lo eq -range_mv
    end

    if probe
      let ia_val = i0 + sign*mid*amps_per_mv/2
      let ib_val = i0 - sign*mid*amps_per_mv/2
      alter ia dc = ia_val
      alter ib dc = ib_val
      tran 2n 350n
      let qv = v(q)
      let supply = v(vdda)
      let qend = qv[length(qv)-1]
      let half = supply[0]/2
      destroy all
      let runs = runs + 1
      let above = qend gt half
      if sign lt 0
        let above = 1 - above
      end
      if k lt steps
        if above
          let hi = mid
        else
          let lo = mid
        end
      end
      if (k eq steps) & (above eq 0)
        let failed = 1
      end
      if (k eq steps + 1) & (above eq 1)
        let failed = 1
      end
    end
    let k = k + 1
  end

  if sign gt 0
    let first_mv = (lo + hi)/2
  else
    let second_mv = (lo + hi)/2
  end
end

* RESULTS
let decisions = runs
print decisions
if failed
  echo "Error: a flip point lies outside the trim range of 16 mV either side"
else
  let first_flip_mv = first_mv
  let swapped_flip_mv = second_mv
  print first_flip_mv swapped_flip_mv > deadzone.txt
  print first_flip_mv swapped_flip_mv
end
rusage all
.endc
