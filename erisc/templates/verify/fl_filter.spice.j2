* ---------------------------------------------------------------------------
* fl_filter.spice  ideal-switch verification view of the filter
* ---------------------------------------------------------------------------
* rendered by erisc synth from {{ source }} and {{ design_file }}
* {{ which }} capacitors, unit cap_cmim {{ '%g' % unit_w }}u x {{ '%g' % unit_l }}u
* Ideal switches and op-amps make this a view for checking synthesis only,
* never a signed-off cell. Node 0 is the analog ground (VCM).
{% if probe %}
* Probe view. VIN drives the non-inverting input of op-amp {{ probe }},
* and the filter input is tied to node 0.
{% endif %}
{% macro cap(name, plus, minus, shapes) %}
{% for w, l in shapes %}
X{{ name }}_{{ loop.index }} {{ plus }} {{ minus }} cap_cmim w={{ '%.4f' % w }}u l={{ '%.4f' % l }}u
{% endfor %}
{% endmacro %}

.subckt fl_filter VIN VOUT P1 P2
{% for section in sections %}

* ---------------------------------------------------------------------------
* section {{ section.index }}: Q {{ '%.4f' % section.q }}, {{ section.damping }} damping, {{ section.form }} numerator
* ---------------------------------------------------------------------------
Es{{ section.index }}_op1 {{ section.v1 }} 0 {{ section.plus1 }} {{ section.x1 }} 1e6
Es{{ section.index }}_op2 {{ section.v2 }} 0 {{ section.plus2 }} {{ section.x2 }} 1e6
{% for branch in branches if branch.section == section.index %}
{% set stem = 's%d_%s' % (branch.section, branch.name) %}
{{ '' }}
* {{ branch.name }}: {{ branch.kind }} from {{ branch.source }} into {{ branch.x }}{{ ' (T-network)' if branch.tnetwork else '' }}
{% if branch.kind in ('fb', 'u') %}
{{ cap(stem, branch.x, branch.out if branch.kind == 'fb' else branch.source, branch.parts['']) -}}
{% else %}
{% set sample = 'P1' if branch.kind == 'nd' else 'P2' %}
{% set other = 'P2' if branch.kind == 'nd' else 'P1' %}
S{{ stem }}_1 {{ branch.source }} {{ stem }}_l {{ sample }} 0 sw_ideal
S{{ stem }}_2 {{ stem }}_l 0 {{ other }} 0 sw_ideal
S{{ stem }}_3 {{ stem }}_r 0 P1 0 sw_ideal
S{{ stem }}_4 {{ stem }}_r {{ branch.x }} P2 0 sw_ideal
{% if branch.tnetwork %}
S{{ stem }}_5 {{ stem }}_t 0 P1 0 sw_ideal
{{ cap(stem ~ 'a', stem ~ '_t', stem ~ '_l', branch.parts['a']) -}}
{{ cap(stem ~ 'b', stem ~ '_r', stem ~ '_t', branch.parts['b']) -}}
{{ cap(stem ~ 'c', stem ~ '_t', '0', branch.parts['c']) -}}
C{{ stem }}_par {{ stem }}_t 0 {{ '%g' % branch.parasitic_ff }}f
{% else %}
{{ cap(stem, stem ~ '_r', stem ~ '_l', branch.parts['']) -}}
{% endif %}
{% endif %}
{% endfor %}
{% endfor %}

.ends fl_filter
