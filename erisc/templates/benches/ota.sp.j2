{{ group.cell }} testbench: wake, charge-transfer settling, loop gain, noise, swing and supply current
* ---------------------------------------------------------------------------
* ota_{{ group.name }}.sp  {{ group.cell }} in charge-transfer feedback with its largest load
* ---------------------------------------------------------------------------
* rendered by erisc netlist from {{ source }}, {{ design_file }} and {{ sized_file }}
{% set opamp = group %}
{% set vcm = filter.vcm %}
{% set half = 0.5 / filter.fclk_hz %}
{% set beta_min = '%.4f' % opamp.beta_min %}
{% set beta_min = beta_min | float %}
{% set cl = ('%.4f' % opamp.load_pf) | float * 1e-12 %}
{% set cf = ('%.4f' % opamp.integrating_pf) | float * 1e-12 %}
{% set cs = cf * (1 - beta_min) / beta_min %}
{% set step = 0.15 %}
{% set t_en = 1 * half %}
{% set t_release = 3 * half %}
{% set t_rise = 4 * half %}
{% set t_fall = 5 * half %}
{% set t_stop = 6 * half %}
{% set edge = half / 1000 %}
{% set ac_start = 0.1 %}
{% set ac_decades = 9 %}
{% set ac_per_decade = 20 %}
{% set ac_stop = ac_start * 10 ** ac_decades %}
{% set swing_levels = range(-450, 451, 10) | list %}
{% set noise_start = 0.1 %}
{% set noise_decades = 7 %}
{% set noise_per_decade = 20 %}
{% set noise_stop = noise_start * 10 ** noise_decades %}
{% set band_low = 0.1 %}
{% set band_high = 125 %}
{% set white_hz = 1e5 %}
{% set members = group.noise.members %}
{% macro n(value) %}{{ '%.9g' % value }}{% endmacro %}

* Group {{ group.name }} serves {{ group.members | join(', ') }}. Its smallest feedback
* factor is beta_min = {{ beta_min }} ({{ opamp.beta_opamp }}, whose {{ '%g' % (cf * 1e12) }} pF integrating capacitor
* is Cf here), and its largest load is {{ '%g' % (cl * 1e12) }} pF ({{ opamp.load_opamp }}). The op-amp's own
* input capacitance adds to the network below, as it does in the filter.
* Events fall on half clock periods: EN and IBIAS rise at 1 with the reset
* closed, reset opens at 3, the output steps up by {{ (step * 1000) | int }} mV at 4 and back
* at 5, and the run ends at 6.

* Supplies and bias. signoff sets ibias to an end of the range with 'at'.
* Vinp is the input of the noise run, which needs an AC value on it and
* takes its gain at unit input, so 'ac 0' leaves the loop-gain runs alone.
.param ibias = {{ n(sizing.ibias_na.nominal * 1e-9) }}
Vdd   VDD 0 {vdd}
Vss   VSS 0 0
Vinp  INP 0 dc {{ n(vcm) }} ac 0
Ven   EN  0 dc {vdd} pwl(0 0 {{ n(t_en) }} 0 {{ n(t_en + edge) }} {vdd})
Ibias 0 IBIAS dc {ibias} pwl(0 0 {{ n(t_en) }} 0 {{ n(t_en + edge) }} {ibias})

Xdut INP INN OUT IBIAS EN VDD VSS {{ group.cell }}

* load and charge-transfer network
CL    OUT VSS {{ n(cl) }}
Vloop OUT FB  dc 0 ac 1
Cf    FB  INN {{ n(cf) }}
Cs    CS  VS  {{ n(cs) }}
Vs    VS  0   dc {{ n(vcm) }} pwl(0 {{ n(vcm) }} {{ n(t_rise) }} {{ n(vcm) }} {{ n(t_rise + edge) }} {{ n(vcm - step * cf / cs) }} {{ n(t_fall) }} {{ n(vcm - step * cf / cs) }} {{ n(t_fall + edge) }} {{ n(vcm) }})

* Rrst closes the loop at beta = 1 (reset) and Rsel connects the sampling
* capacitor, each 1 Ohm at a control of 1 and 1e15 Ohm at 0. They are
* behavioural resistors because ngspice's sw element ignores its control in an
* AC run. The DC values of the controls serve the AC runs and the PWL values
* the transient. Rdc is lowered to 1 GOhm only for the charge-transfer AC run,
* where it sets the operating point against the gate leakage of the input pair.
Rrst  FB  INN r = 'pow(10, 15 - 15 * v(rst))'
Rsel  INN CS  r = 'pow(10, 15 - 15 * v(sel))'
Vrst  RST 0 dc 1 pwl(0 1 {{ n(t_release) }} 1 {{ n(t_release + edge) }} 0)
Vsel  SEL 0 dc 0 pwl(0 1 {{ n(t_stop) }} 1)
Rdc   FB  INN 1e15

* Every operating point starts from zero, and without a hint Newton fails
* at every one and falls to gmin stepping. Where that fails too, ngspice's
* transient fallback solves the point with the sources at t = 0, so with EN
* low. Hints on the inputs, the output and the bias diode (0.06 to 0.29 V
* over the corners and the bias range) let each point converge directly.
.nodeset v(inn)={{ n(vcm) }} v(fb)={{ n(vcm) }} v(out)={{ n(vcm) }} v(ibias)=0.2

.options reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
set num_threads=1
echo "beta_min {{ beta_min }}" > ota_setup.txt
echo "vcm {{ vcm }}" >> ota_setup.txt
echo "step_v {{ step }}" >> ota_setup.txt
echo "half_period_s {{ n(half) }}" >> ota_setup.txt
echo "tran_stop_s {{ n(t_stop) }}" >> ota_setup.txt
echo "tran_max_step_s {{ n(edge / 2) }}" >> ota_setup.txt
echo "steps 2" >> ota_setup.txt
echo "ac_stop_hz {{ n(ac_stop) }}" >> ota_setup.txt
echo "ac_points {{ ac_per_decade * ac_decades + 1 }}" >> ota_setup.txt
echo "swing_points {{ swing_levels | length }}" >> ota_setup.txt
echo "en_s {{ n(t_en) }}" >> ota_setup.txt
echo "release_s {{ n(t_release) }}" >> ota_setup.txt
echo "noise_stop_hz {{ n(noise_stop) }}" >> ota_setup.txt
echo "noise_points {{ noise_per_decade * noise_decades + 1 }}" >> ota_setup.txt
echo "band_low_hz {{ n(band_low) }}" >> ota_setup.txt
echo "band_high_hz {{ n(band_high) }}" >> ota_setup.txt
echo "white_hz {{ n(white_hz) }}" >> ota_setup.txt
echo "members {{ members | length }}" >> ota_setup.txt
{% for member in group.members %}
{% set figure = members[member] %}
echo "member_{{ member }} {{ '%.6g %.6g %.6g' % (figure.white_gain, figure.flicker_gain, figure.folded_uv) }}" >> ota_setup.txt
{% endfor %}

* the bias this run was given, read back from its source
let ibias_run = @ibias[dc]
echo "ibias_a $&ibias_run" >> ota_setup.txt

* power-down, wake-up in reset, then one rising and one falling step
tran {{ n(edge) }} {{ n(t_stop) }} 0 {{ n(edge / 2) }}
meas tran idd_off avg i(vdd) from={{ n(0.5 * half) }} to={{ n(t_en) }}
meas tran idd_on avg i(vdd) from={{ n(t_release - 0.5 * half) }} to={{ n(t_release) }}
let idd_ua = -idd_on * 1e6
let idd_off_na = -idd_off * 1e9
print idd_ua idd_off_na
echo "idd_a $&idd_on" > ota_idd.txt
wrdata ota_tran.dat v(out) v(vs) v(en)

* Where an operating point below fails every stepping, ngspice solves it by
* a transient from the sources at t = 0, so with EN and IBIAS low. Both are
* held high from here on, so that such a point still sees the op-amp on.
let enable_level = v(vdd)[0]
alter @ven[pwl] = [ 0 $&enable_level 1 $&enable_level ]
alter @ibias[pwl] = [ 0 $&ibias_run 1 $&ibias_run ]

* loop gain at beta = 1
ac dec {{ ac_per_decade }} {{ n(ac_start) }} {{ n(ac_stop) }}
let loop = -v(out) / v(fb)
let gain_db = db(loop[0])
print gain_db
wrdata ota_unity.dat loop

* Input-referred noise at beta = 1, from INP. The sweep runs on to
* {{ '%g' % (noise_stop / 1e3) }} kHz so that the record shows the white floor, which is read at
* {{ '%g' % (white_hz / 1e3) }} kHz, above the flicker corner and below the rise near the crossover.
noise v(out) vinp dec {{ noise_per_decade }} {{ n(noise_start) }} {{ n(noise_stop) }}
setplot previous
wrdata ota_noise.dat inoise_spectrum

* loop gain in charge-transfer feedback
alter vrst dc = 0
alter vsel dc = 1
alter rdc = 1e9
ac dec {{ ac_per_decade }} {{ n(ac_start) }} {{ n(ac_stop) }}
let loop = -v(out) / v(fb)
wrdata ota_transfer.dat loop

* gain against output level, input common mode held at VCM
alter vrst dc = 1
alter vsel dc = 0
alter rdc = 1e15
op
let offset_mv = (v(inn) - v(inp)) * 1e3
print offset_mv
echo "# output level" > ota_swing_dc.dat
echo "# frequency, loop gain" > ota_swing_ac.dat
set appendwrite
foreach level{% for step_mv in swing_levels %} {{ '%.2f' % (step_mv / 1000) }}{% endfor %}

  alter vloop dc = $level
  op
  let level = v(out)
  wrdata ota_swing_dc.dat level
  ac lin 1 0.1 0.1
  let loop = -v(out) / v(fb)
  wrdata ota_swing_ac.dat loop
end
.endc
.end
