tgate testbench: on-resistance, off leakage and charge injection
* ---------------------------------------------------------------------------
* tgate.sp  transmission-gate on-resistance, leakage and charge injection
* ---------------------------------------------------------------------------
* rendered by erisc netlist from {{ source }} and {{ design_file }}

* supplies and signal level
Vdd  VDD 0   {vdd}
Vss  VSS 0   0
Vcm  CM  0   {{ filter.vcm }}
Vs   S   CM  0

* clock phases, off at the operating point
Vc   C   VSS dc 0     pulse(0 {vdd} 0.2u 0.1n 0.1n 2u 10u)
Vcb  CB  VSS dc {vdd} pulse({vdd} 0 0.2u 0.1n 0.1n 2u 10u)

* terminal drives, B held on 1 pF when Rhold is opened
* Rhold is 1 Ohm because at 1 mOhm the pA leakage through it is lost to
* rounding.
Va   A   S   0
Vb   BS  S   0
Rhold B  BS  1
Chold B  VSS 1p

Xdut A B C CB VDD VSS tgate

.control
set num_threads=1
option noinit

* abstol is set far below the leakage, because at the default of 1 pA a DC
* sweep step can keep the previous point's leakage.
option abstol=1e-16

* off leakage, one terminal at VCM and the other 0.3 V away
dc Va -0.3 0.3 0.6
let leak = vecmax(abs(i(Vb)))
set leak_b = $&leak
let supply = v(vdd)[0]
set vsupply = $&supply
alter Va dc=0
dc Vb -0.3 0.3 0.6
let leak = vecmax(abs(i(Va)))
set leak_a = $&leak
let leak_pa = 1e12*$leak_a
if $leak_b > $leak_a
  let leak_pa = 1e12*$leak_b
end
echo "leak_pa = $&leak_pa"

* on-resistance from 1 mV across, over VCM -150 mV to VCM +150 mV
alter Vc dc=$vsupply
alter Vcb dc=0
alter Va dc=0.5m
alter Vb dc=-0.5m
dc Vs -0.15 0.15 5m
let ron_kohm = vecmax(1m/abs(i(Va)))/1e3
echo "ron_kohm = $&ron_kohm"

* charge left on the held 1 pF, 0.5 us after turn-off
alter Vc dc=0
alter Vcb dc=$vsupply
alter Va dc=0
alter Vb dc=0
alter Rhold resistance=1e15
set qinj = 0
foreach level -0.15 0 0.15
  alter Vs dc=$level
  tran 1n 2.7u
  let last = length(time) - 1
  let charge = 1e15*1p*abs(v(b)[last] - v(a)[last])
  if charge > $qinj
    set qinj = $&charge
  end
end
echo "qinj_fc = $qinj"
.endc

.end
