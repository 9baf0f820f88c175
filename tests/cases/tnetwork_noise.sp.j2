tnetwork_noise: switch noise charge of one branch into an ideal integrator
* ---------------------------------------------------------------------------
* tnetwork_noise.sp  kT/C charge of one switched branch
* ---------------------------------------------------------------------------
* rendered by tests/test_tnetwork_noise.py from tests/cases/tnetwork_noise.sp.j2
{% set period = p1 + p2 + 2 * (gap + 2 * edge) %}
{% set step = period / rows_per_period %}
{% set sample_phase = (gap + edge + p1 / 2) / period %}
{% set amplitude = (4 * boltzmann * temperature * resistance / (2 * noise_step)) ** 0.5 %}
{% macro n(value) %}{{ '%.9g' % value }}{% endmacro %}
{% macro switch(index, plus, minus, phase) %}
S{{ index }}  {{ plus }} s{{ index }}_r {{ phase }} 0 sw_ideal
R{{ index }}  s{{ index }}_r s{{ index }}_n {{ n(resistance) }}
V{{ index }}  s{{ index }}_n {{ minus }} dc 0 trrandom(2 {{ n(noise_step) }} 0 {{ n(amplitude) }} 0)
{% endmacro %}

.model sw_ideal sw vt=0.5 vh=0.1 ron=1 roff=1e15

* two-phase clock, P1 then P2
Vp1  P1 0 pulse(0 1 {{ n(gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(p1) }} {{ n(period) }})
Vp2  P2 0 pulse(0 1 {{ n(2 * gap + 2 * edge + p1) }} {{ n(edge) }} {{ n(edge) }} {{ n(p2) }} {{ n(period) }})

* switches, the source held at ground
* Each resistor's noise is a Gaussian trrandom source that holds a value of
* rms NA for a step NT, so its one-sided density at low frequency is
* 2 NA^2 NT. NA = sqrt(4kTR / (2 NT)) therefore gives the 4kTR of R up to the
* 1/(2 NT) band edge. trrandom is used rather than trnoise, because ngspice 45
* fills the trnoise pool at start-up from a seed of its own, so no seed set in
* a deck repeats a trnoise run.
{{ switch(1, 'l', '0', 'P1') -}}
{{ switch(2, 'l', '0', 'P2') -}}
{{ switch(3, 'r', '0', 'P1') -}}
{{ switch(4, 'r', 'vg', 'P2') -}}
{% if tnetwork %}
{{ switch(5, 't', '0', 'P1') }}
* T-network
Ca   l t {{ n(ca) }}
Cb   t r {{ n(cb) }}
Cc   t 0 {{ n(cc) }}
Cpar t 0 {{ n(parasitic) }}
{% else %}

* plain branch
C1   l r {{ n(c) }}
{% endif %}

* integrator
Eop  out 0 0 vg 1e6
Cint vg out {{ n(integrating) }}

* Gear integration, because the trapezoidal rule rings on l and r, which hold
* no capacitance to ground, and in some runs then creeps on at femtosecond
* steps for minutes. The largest step is NT, so the default tolerances are
* kept. interp writes only the record grid, because the run takes millions of
* steps.
.options method=gear maxord=2 interp

.control
set num_threads=1
set rndseed={{ seed }}
setseed
echo "periods {{ periods }}" > {{ setup_file }}
echo "period_s {{ n(period) }}" >> {{ setup_file }}
echo "sample_phase {{ n(sample_phase) }}" >> {{ setup_file }}
echo "step_s {{ n(step) }}" >> {{ setup_file }}

save v(out)
tran {{ n(step) }} {{ n(periods * period) }} 0 {{ n(noise_step) }} uic
wrdata {{ record_file }} v(out)
.endc
.end
