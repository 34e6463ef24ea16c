ODEC comparator: offset by binary search, preamplifier noise and decision time
.param calclk=250e6
.param cell=1.27m
.param vin=0
.param swap=0
.param overdrive=1.5m
.param alternate=0
.csparam supply={vdd}
.csparam stop={2.25/calclk}
.csparam drive_stop={6/calclk}
.csparam fourth={3.5/calclk}
.csparam fifth={4.5/calclk}

.include $ROOT/circuits/odec_bias.spice
.include $ROOT/circuits/odec_comparator.spice

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vbn vbc vbt vdd 0 odec_bias

* cell and reference currents, vin = v(sense) - v(senseref) at the nominal 200 ohm
isense sense 0 dc {cell-vin/400} ac 1
isenseref senseref 0 dc {cell+vin/400}

* decision run, the input steps to the other side of vin at every rising CALCLK edge
istepref senseref 0 pwl(0 {alternate*overdrive/400} {1/calclk} {alternate*overdrive/400}
+ {1/calclk+50p} {-alternate*overdrive/400} {2/calclk} {-alternate*overdrive/400} {2/calclk+50p} {alternate*overdrive/400} {3/calclk} {alternate*overdrive/400}
+ {3/calclk+50p} {-alternate*overdrive/400} {4/calclk} {-alternate*overdrive/400} {4/calclk+50p} {alternate*overdrive/400} {5/calclk} {alternate*overdrive/400}
+ {5/calclk+50p} {-alternate*overdrive/400} {6/calclk} {-alternate*overdrive/400} {6/calclk+50p} {alternate*overdrive/400} {7/calclk} {alternate*overdrive/400}
+ {7/calclk+50p} {-alternate*overdrive/400} {8/calclk} {-alternate*overdrive/400})
istepsense sense 0 pwl(0 {-alternate*overdrive/400} {1/calclk} {-alternate*overdrive/400}
+ {1/calclk+50p} {alternate*overdrive/400} {2/calclk} {alternate*overdrive/400} {2/calclk+50p} {-alternate*overdrive/400} {3/calclk} {-alternate*overdrive/400}
+ {3/calclk+50p} {alternate*overdrive/400} {4/calclk} {alternate*overdrive/400} {4/calclk+50p} {-alternate*overdrive/400} {5/calclk} {-alternate*overdrive/400}
+ {5/calclk+50p} {alternate*overdrive/400} {6/calclk} {alternate*overdrive/400} {6/calclk+50p} {-alternate*overdrive/400} {7/calclk} {-alternate*overdrive/400}
+ {7/calclk+50p} {alternate*overdrive/400} {8/calclk} {alternate*overdrive/400})

* ngspice's klu solver gives wrong .noise results
.option sparse

* sense line capacitance of the core, seven cal cascode drains on SENSE and one on SENSEREF
csense sense 0 300f
csenseref senseref 0 50f

* swap lines and calibration clock, cmos through 100 ohm, high for the first half period
vsw sws 0 {swap*vdd}
rsw sws sw 100
vswb swbs 0 {vdd-swap*vdd}
rswb swbs swb 100
vcalclk calclks 0 pulse({vdd} 0 {0.5/calclk} 50p 50p {0.5/calclk-50p} {1/calclk})
rcalclk calclks calclk 100

xcmp sense senseref sw swb calclk cmpout vbt vdd 0 odec_comparator
ccmp cmpout 0 5f

* the sr latch starts in a defined state in every run
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
echo iteration swap vin cmpout > comparator.dat

* offset, with SWAP low and high: the input at which the decision of the second evaluation flips
let swaps = 0
while swaps < 2
  alterparam swap = $&swaps
  let low = -0.02
  let high = 0.02
  let iteration = 0
  while iteration < 12
    let middle = (low + high) / 2
    alterparam vin = $&middle
    reset
    tran 20p $&stop 0 20p
    let points = length(time)
    let reached = time[points - 1]
    let decision = v(cmpout)[points - 1]
    set reached = "$&reached"
    set decision = "$&decision"
    * the loop's state lives in the const plot, so every transient's plot is dropped
    destroy all
    setplot const
    if $reached < stop * 0.999
      echo error: transient stopped at $reached
      quit 1
    end
    echo $&iteration $&swaps $&middle $decision >> comparator.dat
    * with SWAP low a high decision puts the trip point above this input, with SWAP high below it
    let excess = ($decision - supply / 2) * (1 - 2 * swaps)
    if excess > 0
      let low = middle
    else
      let high = middle
    end
    let iteration = iteration + 1
  end
  if swaps = 0
    let offset = (low + high) / 2
  else
    let offset_swapped = (low + high) / 2
  end
  let swaps = swaps + 1
end
let offset_mv = offset * 1e3
let offset_swapped_mv = offset_swapped * 1e3
let offset_residual_mv = (offset + offset_swapped) / 2 * 1e3
print offset_mv offset_swapped_mv offset_residual_mv

* preamplifier noise, latch in reset with CALCLK high
* the gain is taken from SENSE - SENSEREF to the preamplifier outputs at 10 kHz
alterparam swap = 0
alterparam vin = 0
reset
ac dec 10 1e4 1e11
let gain = abs(v(xcmp.prem) - v(xcmp.prep)) / abs(v(sense) - v(senseref))
let bandwidth = 0
let points = length(frequency)
let index = 0
while index < points
  if gain[index] > gain[0] / sqrt(2)
    let bandwidth = frequency[index]
  end
  let index = index + 1
end
let gain_low = gain[0]
set gain = "$&gain_low"
set bandwidth = "$&bandwidth"
noise v(xcmp.prem, xcmp.prep) isense dec 20 1e4 1e11
let preamp_gain = $gain
let preamp_bandwidth_ghz = $bandwidth / 1e9
let output_noise_mv = onoise_total * 1e3
let noise_mv = onoise_total / $gain * 1e3
print preamp_gain preamp_bandwidth_ghz output_noise_mv noise_mv
echo noise_mv is an estimate from .noise of the preamplifier with the latch in reset, integrated from 10 kHz to 100 GHz
echo and divided by its gain, because ngspice has no periodic noise analysis
destroy all
setplot const

* decision time, the input alternating 1.5 mV either side of the trip point, SWAP low
* cycles 0, 2 and 4 read above the trip point and decide low, cycles 1 and 3 decide high
alterparam vin = $&offset
alterparam alternate = 1
reset
tran 20p $&drive_stop 0 20p
let mid = supply / 2
meas tran decide_high trig v(calclk) val=$&mid fall=4 targ v(cmpout) val=$&mid rise=1 td=$&fourth
meas tran decide_low trig v(calclk) val=$&mid fall=5 targ v(cmpout) val=$&mid fall=1 td=$&fifth
let decision_ns = max(decide_low, decide_high) * 1e9
let decision_rise_ns = decide_high * 1e9
let decision_fall_ns = decide_low * 1e9
print decision_ns decision_rise_ns decision_fall_ns
.endc
.end
