fl_filter transient: ideal-switch check of the synthesised response
* ---------------------------------------------------------------------------
* fl_filter_tran.sp  multi-tone transient of the ideal-switch filter
* ---------------------------------------------------------------------------
* rendered by erisc verify from {{ source }} and {{ netlist_name }}
{% set period = 1.0 / fclk_hz %}
{% set width = (0.5 - gap - 2 * edge) * period %}
{% macro n(value) %}{{ '%.9g' % value }}{% endmacro %}

.lib {{ models }}/cornerCAP.lib cap_typ
.include "{{ netlist }}"

* Ron of 10 Ohm settles every charge transfer within 1 ns. Roff is 1e15 Ohm
* because a T-node floats through a whole phase, and the default 1e12 Ohm
* bleeds about 2e-4 of its charge each time, which lowers the gain above the
* edge by about 0.005 dB.
.model sw_ideal sw vt=0.5 vh=0.1 ron=10 roff=1e15

Xfilter VIN VOUT P1 P2 fl_filter

* two-phase clock, P1 then P2
Vp1  P1 0 pulse(0 1 {{ n(gap / 2 * period) }} {{ n(edge * period) }} {{ n(edge * period) }} {{ n(width) }} {{ n(period) }})
Vp2  P2 0 pulse(0 1 {{ n((0.5 + gap / 2) * period) }} {{ n(edge * period) }} {{ n(edge * period) }} {{ n(width) }} {{ n(period) }})

* input tones, {{ '%g' % amplitude }} V each{{ ', on a %g V offset' % offset if offset else '' }}
{% for tone in tones_hz %}
Vtone{{ loop.index }}  {{ 'VIN' if loop.first else 'tone%d' % (loop.index - 1) }} {{ '0' if loop.last else 'tone%d' % loop.index }} sin({{ n(offset) if loop.first else '0' }} {{ n(amplitude) }} {{ n(tone) }})
{% endfor %}

* Gear integration, because the trapezoidal rule rings without decay on the
* picosecond switch time constants stepped at microseconds. Both phases are
* low at time zero, which leaves the switch nodes without a DC path and the
* operating point singular, so the run starts from uic with every node at 0 V.
.options method=gear maxord=2
{% if shunt_ohm %}

* A shunt from every node to ground gives the plates of a plain switched
* capacitor a DC path while both phases are low. Without it the matrix of a
* filter with no T-network can go singular in that gap and stop the run on a
* timestep too small.
.options rshunt={{ n(shunt_ohm) }}
{% endif %}

.control
set num_threads=1
echo "fclk_hz {{ n(fclk_hz) }}" > {{ setup_file }}
echo "tones_hz{% for tone in tones_hz %} {{ n(tone) }}{% endfor %}" >> {{ setup_file }}
echo "amplitude_v {{ n(amplitude) }}" >> {{ setup_file }}
echo "settle_periods {{ settle_periods }}" >> {{ setup_file }}
echo "record_periods {{ record_periods }}" >> {{ setup_file }}
echo "sample_phase {{ n(sample_phase) }}" >> {{ setup_file }}
echo "max_step_s {{ n(period / steps_per_phase / 2) }}" >> {{ setup_file }}

* settle, then record
tran {{ n(period / steps_per_phase / 2) }} {{ n((settle_periods + record_periods) * period) }} {{ n(settle_periods * period) }} {{ n(period / steps_per_phase / 2) }} uic
wrdata {{ record_file }} v(vout)
.endc
.end
