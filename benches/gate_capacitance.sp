gate capacitance a fin of the kit's devices against gate bias
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
.temp 25

* Each device has source, drain and bulk on one rail and its gate driven from vgate_*, so the
* AC current of the gate source is the whole gate capacitance.
vrail vdd 0 {vdd}
vgate_n gate_n 0 dc 0.3 ac 1
vgate_p gate_p 0 dc 0.4 ac 1
vgate_ns gate_ns 0 dc 0.3 ac 1
vgate_ps gate_ps 0 dc 0.4 ac 1
ncap_n 0 gate_n 0 0 nmos_lvt l=20n nfin=100
ncap_p vdd gate_p vdd vdd pmos_lvt l=20n nfin=100
ncap_ns 0 gate_ns 0 0 nmos_slvt l=20n nfin=100
ncap_ps vdd gate_ps vdd vdd pmos_slvt l=20n nfin=100

.control
echo "# gate bias |vgs| in V, then capacitance a fin in fF of nmos_lvt pmos_lvt nmos_slvt pmos_slvt"
echo "# and gate leakage a fin in pA of the same four"
foreach bias 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.7
  alter vgate_n dc = $bias
  alter vgate_ns dc = $bias
  let low = 0.7 - $bias
  alter vgate_p dc = $&low
  alter vgate_ps dc = $&low
  op
  let ln = abs(i(vgate_n)) / 100 * 1e12
  let lp = abs(i(vgate_p)) / 100 * 1e12
  let lns = abs(i(vgate_ns)) / 100 * 1e12
  let lps = abs(i(vgate_ps)) / 100 * 1e12
  echo "leak $bias $&ln $&lp $&lns $&lps"
  ac lin 1 1meg 1meg
  let cn = abs(imag(i(vgate_n))) / (2 * pi * 1e6) / 100 * 1e15
  let cp = abs(imag(i(vgate_p))) / (2 * pi * 1e6) / 100 * 1e15
  let cns = abs(imag(i(vgate_ns))) / (2 * pi * 1e6) / 100 * 1e15
  let cps = abs(imag(i(vgate_ps))) / (2 * pi * 1e6) / 100 * 1e15
  echo "cap $bias $&cn $&cp $&cns $&cps"
  destroy all
end
.endc
.end
