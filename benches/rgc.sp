rgc: input stage loop gain by double injection at the booster's gate, current gain and input bias
.option num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0

* the booster's gate moved to inj
xdut vdd vss pd iin ibst imir inj rgc_input
vinject inj pd dc 0 ac 0
iinject vss pd dc 0 ac 0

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

.control
set num_threads=1
set margins = ( )

foreach bias 20 40 60
  alter isink dc = {10*$bias}n
  alter iimir dc = {3*$bias}n
  foreach background 20 160
    let iback = $background*1e-9
    alter iph dc = $&iback
    op

    * voltage injection
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 50 10 1g
    let tv = -v(pd)/v(inj)
    set voltplot = $curplot

    * current injection
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 50 10 1g
    let tv = {$voltplot}.tv
    let forward = -i(vinject)
    let ti = (1 - forward)/forward
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let mag = abs(loop)
    let phase = cph(loop)*180/pi
    let freq = real(frequency)
    alter @iinject[acmag] = 0

    * first unity-gain crossing
    let k = 1
    let found = 0
    while k < length(mag)
      if mag[k-1] >= 1
        if mag[k] < 1
          let share = ln(mag[k-1])/(ln(mag[k-1]) - ln(mag[k]))
          let ugf = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
          let pm = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
          let found = 1
          break
        end
      end
      let k = k + 1
    end

    set label = bg$background
    if found = 1
      let ugf_mhz = ugf/1e6
      echo "ugf_mhz_ib$bias$label = $&ugf_mhz"
      echo "pm_ib$bias$label = $&pm"
      set margins = ( $margins $&pm )
    else
      echo "error: no unity-gain crossing at ib$bias$label"
      set missing
    end
  end
end

* incremental current gain, taken against the current leaving the pd pin so that the
* photodiode's dark current (0.5 nA at ff_hot) counts as input rather than as error
set gain_worst = 0
set vpd_low = 10
set vpd_high = -10
foreach bias 20 40 60
  alter isink dc = {10*$bias}n
  alter iimir dc = {3*$bias}n
  dc iph 20n 220n 10n
  let gain = deriv(i(vout))/deriv(i(vpin))
  let error = 100*abs(gain - 1)
  let peak = vecmax(error)
  let low = vecmin(v(pd))
  let high = vecmax(v(pd))
  let middle = gain[8]
  echo "gain_ib$bias = $&middle"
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
let idd = -1e6*i(vdd)

if $?missing = 0
  compose margins values $margins
  let worst = vecmin(margins)
  echo "pm_deg = $&worst"
end
echo "gain_error_pct = $gain_worst"
echo "vpd_min_v = $vpd_low"
echo "vpd_max_v = $vpd_high"
echo "idd_ua = $&idd"
.endc
.end
