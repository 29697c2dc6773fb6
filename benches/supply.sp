supply: current of the enabled and released IP from vdd, I_B excluded
.option num_threads=1
.include $ROOT/benches/ip.inc

.control
save v(xdut.clamp) i(vdd)
tran 0.1u 620u 0 0.2u
meas tran release when v(xdut.clamp)=0.9 fall=1
let from = release + 20u
let to = release + 60u
meas tran idd avg i(vdd) from=$&from to=$&to
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
