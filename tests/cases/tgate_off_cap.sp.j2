tgate_off_cap: capacitance of the off tgate at one terminal
* ---------------------------------------------------------------------------
* tgate_off_cap.sp  off tgate capacitance at terminal A, tt
* ---------------------------------------------------------------------------
* rendered by tests/test_tnetwork_noise.py from tests/cases/tgate_off_cap.sp.j2
{% macro n(value) %}{{ '%.9g' % value }}{% endmacro %}

.lib {{ models }}/cornerMOSlv.lib mos_tt
.include {{ cell }}
.temp 27

* supplies, gates off
Vdd  VDD 0 {{ n(vdd) }}
Vss  VSS 0 0
Vc   C   0 0
Vcb  CB  0 {{ n(vdd) }}

* A driven, B held
Va   A   0 dc {{ n(vcm) }} ac 1
Vb   B   0 {{ n(vcm) }}

Xdut A B C CB VDD VSS tgate

.control
set num_threads=1
option noinit
ac lin 1 {{ n(frequency) }} {{ n(frequency) }}
let c_off_ff = -1e15 * imag(i(va)) / (2 * pi * {{ n(frequency) }})
echo "c_off_ff $&c_off_ff" > {{ result_file }}
.endc
.end
