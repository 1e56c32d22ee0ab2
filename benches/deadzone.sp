comparator dead zone, trim search on the cal-line currents
.include cells/comparator.spice

.param period=160n
* vdda_v is the analog supply, set apart from vdd by a corner with split supplies.
.param vdda_v={vdd}

* BIAS
xbias iref vbn vbc vtail vdda 0 bias_gen
iref vdda iref 31.25u
rref vdda iref 10meg
cgn vbn 0 3p $ array source gates, estimated
cgc vbc 0 3p $ array cascode gates, estimated

* CAL LINES
* Each source stands for a unit cell with its output resistance. The capacitors are the
* 65 switch drains and the wiring of each line, estimated.
ia cala 0 dc 31.25u
ib calb 0 dc 31.25u
ra cala 0 10meg
rb calb 0 10meg
cla cala 0 0.5p
clb calb 0 0.5p

* CLOCK
* comp_clk comes from the logic, so it swings to vdd, the logic's supply.
* Rising edges, the evaluating ones, cross mid-supply at every multiple of the period.
vclk clkd 0 pulse(0 {vdd} {period-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clkd clk 200

* DUT
xcomp cala calb clk q vtail vdda 0 comparator
vdda vdda 0 {vdda_v}
cq q 0 10f $ logic input and wire

.ic v(q)=0
.options reltol=1e-4

.control
save q vdda

* SEARCH SETTINGS
* Every step restarts the transient from the operating point with the new trim and takes the
* decision 30 ns after the second evaluating edge. The cal lines start settled at the operating
* point, and reading after the eighth edge gave the same flip points in ten samples at three
* times the run time. Ten halvings of 32 mV leave a bracket of 0.031 mV, and the flip point is
* its middle. A 2 ns step limit gives the same flip points as 0.2 ns in a sixth of the time.
let i0 = 31.25e-6
let amps_per_mv = 1e-7
let range_mv = 16
let steps = 10
let tstop = 2*160e-9 + 30e-9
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
      alter ia dc = $&ia_val
      alter ib dc = $&ib_val
      tran 2n $&tstop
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

  if $pass eq 1
    let first_mv = (lo + hi)/2
  else
    let second_mv = (lo + hi)/2
  end
end

* RESULTS
echo "decisions = $&runs"
if failed
  echo "Error: a flip point lies outside the trim range of $&range_mv mV either side"
else
  echo "first_flip_mv = $&first_mv" > deadzone.txt
  echo "swapped_flip_mv = $&second_mv" >> deadzone.txt
  echo "first_flip_mv = $&first_mv"
  echo "swapped_flip_mv = $&second_mv"
end
.endc
.end
