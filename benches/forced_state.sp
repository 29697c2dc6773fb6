forced_state: released channel started from either section's latched state, forced by initial conditions
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc 20n

* lossless section forced down (c2 on n2, its follower off) when low = 2, lossy section when low = 1
.param low=2 high={vdd}
.param c1_start={low == 1 ? 0.12 : 0.8} n1_start={low == 1 ? 0.09 : 0.35} f1_start={low == 1 ? high : 0.65}
.param c2_start={low == 2 ? 0.12 : 0.8} n2_start={low == 2 ? 0.09 : 0.35} f2_start={low == 2 ? high : 0.65}
.ic v(xa.xcore.c1)={c1_start} v(xa.xcore.n1)={n1_start} v(xa.xcore.f1)={f1_start}
.ic v(xa.xcore.c2)={c2_start} v(xa.xcore.n2)={n2_start} v(xa.xcore.f2)={f2_start}

.control
set wr_singlescale
set wr_vecnames
foreach section 1 2
  foreach bias 20 40 60
    foreach setting 0 2 3
      destroy all
      alterparam low = $section
      alterparam ibias = {$bias}n
      alterparam qsel = $setting
      reset
      tran 2u 3m 2.98m 2u
      wrdata forced_{$section}_{$bias}_{$setting}.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
    end
  end
end
.endc
.end
