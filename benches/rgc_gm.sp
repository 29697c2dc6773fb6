rgc_input loop gain opened at the booster transconductance, read from a device probe
.option num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss pd iin ibst imir rgc_input

* bench photodiode, 3 pF at the tt bias of pd
vpin pd cathode 0
xpd vss cathode sky130_fd_pr__photodiode area=42025 perim=820
iph cathode vss dc 160n

* bias bank at I_B = 20 nA: 10 I_B sunk from ibst, 12 units of 4 I_B/17 into the mirror pre-bias
isink ibst vss dc 200n
iimir vdd imir dc {12*20n*4/17}

* core input stand-in
vout iin core 0
xstack1 core core stack vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xstack2 stack stack vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
ioff vss core dc 80n
ccore core vss 200f

* The booster output is internal, so the loop is opened at the booster transconductance instead
* of at a split node. With Z = v(pd)/itest and gm read from xbooster, T = gm Z / (1 - gm Z).
* The names boost and xbooster must follow rgc_input.
itest vss xdut.boost dc 0 ac 1

.control
set worst = 360
set crossings = 0
set gain_worst = 0
set vpd_low = 10
set vpd_high = -10

foreach bias 20 60
  alter isink dc = {10*$bias}n
  alter iimir dc = {3*$bias}n
  foreach background 20n 160n
    alter iph dc = $background
    op
    let gm = @m.xdut.xbooster.msky130_fd_pr__nfet_01v8[gm]
    set gmb = "$&gm"
    ac dec 50 10 1g
    let ret = $gmb * v(pd)
    let loop = ret / (1 - ret)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    let logf = ln(real(frequency))

    * first fall through 0 dB, interpolated in log frequency
    let k = 1
    let fc = -1
    if loopdb[0] > 0
      while k < length(loopdb)
        if loopdb[k] <= 0
          let x = loopdb[k-1] / (loopdb[k-1] - loopdb[k])
          let fc = exp(logf[k-1] + x * (logf[k] - logf[k-1]))
          let margin = 180 + loopph[k-1] + x * (loopph[k] - loopph[k-1])
          break
        end
        let k = k + 1
      end
    end

    if fc > 0
      let count = $crossings + 1
      set crossings = "$&count"
      if margin < $worst
        set worst = "$&margin"
      end
      echo "loop at ibst $bias, background $background: crossover $&fc Hz, margin $&margin deg"
    else
      echo "loop at ibst $bias, background $background: no crossover"
    end
  end
end

* incremental current gain, taken against the current leaving the pd pin so that the
* photodiode's dark current (0.5 nA at ff_hot) counts as input rather than as error
foreach bias 20 60
  alter isink dc = {10*$bias}n
  alter iimir dc = {3*$bias}n
  dc iph 20n 220n 10n
  let error = 100 * abs(deriv(i(vout)) / deriv(i(vpin)) - 1)
  let peak = vecmax(error)
  let low = vecmin(v(pd))
  let high = vecmax(v(pd))
  if peak > $gain_worst
    set gain_worst = "$&peak"
  end
  if low < $vpd_low
    set vpd_low = "$&low"
  end
  if high > $vpd_high
    set vpd_high = "$&high"
  end
end

* supply at I_B = 40 nA and 100 nA background, photocurrent copies included
alter isink dc = 400n
alter iimir dc = 120n
alter iph dc = 100n
op
let idd = -1e6 * i(vdd)

if $crossings = 4
  echo "pm_deg = $worst"
else
  echo "no phase margin: $crossings of 4 crossovers found"
end
echo "gain_error_pct = $gain_worst"
echo "vpd_min_v = $vpd_low"
echo "vpd_max_v = $vpd_high"
echo "idd_ua = $&idd"
.endc
.end
