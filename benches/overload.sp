overload: recovery of the released channel from photocurrent pulses and from fast background steps
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc

* photocurrent through vph at level0, then level1 for width with 1 us edges, then level2
.param level0=20n level1=620n level2=20n width=25u t_event=300u edge=1u
vph pd photo 0
iph photo 0 pwl(0 {level0} {t_event} {level0} {t_event + edge} {level1} {t_event + edge + width} {level1}
+ {t_event + 2*edge + width} {level2})

.control
set wr_singlescale
set wr_vecnames

* cases 1 and 2: pulses to 620 nA on 20 nA at I_B = 40 nA, Q = 2
* cases 3 and 4: background steps of 1 us between 160 nA and 20 nA at I_B = 20 nA, Q = 4
* Each case is one transient from the reset (rst and byp held for 20 us) with no operating point
* in between. At ff, 1.7 V, 70 C the operating point from the release's guesses failed, and
* ngspice's fallback left the core off its equilibrium.
foreach case 1 2 3 4
  destroy all
  set width = 25
  set event = 300
  if $case eq 2
    set width = 100
  end
  if $case eq 3
    set width = 10
    set event = 1000
    alterparam ibias = 20n
    alterparam qsel = 3
    alterparam level0 = 160n
    alterparam level1 = 20n
    alterparam level2 = 20n
  end
  if $case eq 4
    set width = 10
    set event = 1000
    alterparam level0 = 20n
    alterparam level1 = 160n
    alterparam level2 = 160n
  end
  alterparam width = {$width}u
  alterparam t_event = {$event}u
  alterparam hold = 1
  reset
  let begin = $event * 1u - 20u
  let stop = $event * 1u + $width * 1u + 1.03m
  tran 0.5u $&stop $&begin 1u
  wrdata overload_{$case}.dat i(vph) v(out) v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
end
.endc
.end
