{{ group.cell }} offset testbench: unity feedback at VCM
* ---------------------------------------------------------------------------
* ota_offset_{{ group.name }}.sp  input offset of {{ group.cell }} in unity feedback
* ---------------------------------------------------------------------------
* rendered by erisc netlist from {{ source }}, {{ design_file }} and {{ sized_file }}
{% set vcm = filter.vcm %}
{% macro n(value) %}{{ '%.9g' % value }}{% endmacro %}

* OUT is tied to INN, so OUT sits at VCM plus the input offset. signoff
* applies the kit's mismatch models to each sample of the offset row.

* supplies and bias
.param ibias = {{ n(sizing.ibias_na.nominal * 1e-9) }}
Vdd   VDD   0 {vdd}
Vss   VSS   0 0
Vinp  INP   0 {{ n(vcm) }}
Ven   EN    0 {vdd}
Ibias 0 IBIAS {ibias}

Xdut INP OUT OUT IBIAS EN VDD VSS {{ group.cell }}

* hints as in the ota testbench, so that the point converges directly
.nodeset v(out)={{ n(vcm) }} v(ibias)=0.3

.options reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
set num_threads=1
op
let offset_mv = (v(out) - {{ n(vcm) }}) * 1e3
print offset_mv
.endc
.end
