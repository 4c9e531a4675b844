ctrl cells: the routed netlist as transistors, through reset and every GAIN step
* run by rtl/cells.sh
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ctrl.spice
.param vddd=1.2

Vddd vddd 0 {vddd}

* 10 MS/s, 1 ns from 10 to 90%, rising at 50 ns and every 100 ns after
Vclk clk 0 pulse(0 {vddd} 50n 1.25n 1.25n 48.75n 100n)
Vrst rst_n 0 pwl(0 0 120n 0 121.25n {vddd})

* GAIN 0, 1, 2, 3, 1, 0, 2, 0, a step every 800 ns from 1080 ns, each 30 ns
* after a rising edge. At 1 to 2, GAIN0 falls 2 ns before the edge at 1950 ns
* and GAIN1 rises 3 ns after it, so that edge samples code 0.
Vgain1 gain1 0 pwl(0 0 1953n 0 1954.25n {vddd} 3480n {vddd} 3481.25n 0
+ 5080n 0 5081.25n {vddd} 5880n {vddd} 5881.25n 0)
Vgain0 gain0 0 pwl(0 0 1080n 0 1081.25n {vddd} 1948n {vddd} 1949.25n 0
+ 2680n 0 2681.25n {vddd} 4280n {vddd} 4281.25n 0)

Xdut vddd 0 clk rst_n gain1 gain0 sw2 sw2_n sw34 sw34_n gain_q1 gain_q0 ctrl

* six switch gates on each switch net, the next stage on GAIN_Q
Csw2 sw2 0 0.2p
Csw2n sw2_n 0 0.2p
Csw34 sw34 0 0.2p
Csw34n sw34_n 0 0.2p
Cq1 gain_q1 0 20f
Cq0 gain_q0 0 20f

.control
* Gear integration, and the trapezoidal rule at reltol=1e-3, stopped with
* 'timestep too small' at an edge between 1.9 and 6 us of this run.
option reltol=1e-4
tran 0.5n 6.8u

* a run that stopped early fails
let last = time[length(time) - 1]
set stopped = 0
if last lt 6.799e-6
  set stopped = 1
  echo FAIL: the run stopped at $&last s
end

* linearize makes a new plot, which holds every vector from here on
linearize v(sw2) v(sw2_n) v(sw34) v(sw34_n) v(gain_q1) v(gain_q0)
let failures = $stopped

* the later bit's change time of each step, ns
compose changes values 0 1080 1953 2680 3480 4280 5080 5880
compose codes values 0 1 2 3 1 0 2 0
let high = 0.9 * 1.2
let low = 0.1 * 1.2
let checks = 0

* after every edge, the switches show the step changed before the edge three
* edges back, and GAIN_Q the switches of the last rising edge
let edge = 1
while edge < 67
  let rise = 50 + 100 * edge
  let applied = 0
  let previous = 0
  let step = 0
  while step < 8
    if changes[step] < rise - 300
      let applied = codes[step]
    end
    if changes[step] < rise - 400
      let previous = codes[step]
    end
    let step = step + 1
  end
  let phase = 0
  while phase < 2
    let at = (rise + 20 + 50 * phase) / 0.5
    let named = applied
    if phase eq 0
      let named = previous
    end
    let expected = vector(4)
    let expected[0] = applied lt 2
    let expected[1] = applied eq 0
    let expected[2] = named gt 1
    let expected[3] = named eq 1
    let seen = vector(4)
    let seen[0] = v(sw2)[at]
    let seen[1] = v(sw34)[at]
    let seen[2] = v(gain_q1)[at]
    let seen[3] = v(gain_q0)[at]
    let complement = vector(2)
    let complement[0] = v(sw2_n)[at]
    let complement[1] = v(sw34_n)[at]
    let bit = 0
    while bit < 4
      let checks = checks + 1
      if (expected[bit] eq 1 and seen[bit] lt high) or (expected[bit] eq 0 and seen[bit] gt low)
        let failures = failures + 1
        let when = at * 0.5
        let value = seen[bit]
        echo FAIL at $&when ns: output $&bit of sw2, sw34, gain_q1, gain_q0 reads $&value V
      end
      if bit < 2
        let checks = checks + 1
        if (expected[bit] eq 1 and complement[bit] gt low) or (expected[bit] eq 0 and complement[bit] lt high)
          let failures = failures + 1
          let when = at * 0.5
          let value = complement[bit]
          echo FAIL at $&when ns: complement $&bit of sw2, sw34 reads $&value V
        end
      end
      let bit = bit + 1
    end
    let phase = phase + 1
  end
  let edge = edge + 1
end
echo checks = $&checks
echo failures = $&failures
quit
.endc
.end
