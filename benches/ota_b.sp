miller_ota_b testbench: wake, charge-transfer settling, loop gain, noise, swing and supply current
* ---------------------------------------------------------------------------
* ota_b.sp  miller_ota_b in charge-transfer feedback with its largest load
* ---------------------------------------------------------------------------
* rendered by erisc netlist from erisc/templates/benches/ota.sp.j2, design/ecg_lpf.toml and build/ecg_lpf/sized.json

* Group b serves s3_i2. Its smallest feedback
* factor is beta_min = 0.9302 (s3_i2, whose 2.0345 pF integrating capacitor
* is Cf here), and its largest load is 3.4135 pF (s3_i2). The op-amp's own
* input capacitance adds to the network below, as it does in the filter.
* Events fall on half clock periods: EN and IBIAS rise at 1 with the reset
* closed, reset opens at 3, the output steps up by 150 mV at 4 and back
* at 5, and the run ends at 6.

* Supplies and bias. signoff sets ibias to an end of the range with 'at'.
* Vinp is the input of the noise run, which needs an AC value on it and
* takes its gain at unit input, so 'ac 0' leaves the loop-gain runs alone.
.param ibias = 2.5e-08
Vdd   VDD 0 {vdd}
Vss   VSS 0 0
Vinp  INP 0 dc 0.6 ac 0
Ven   EN  0 dc {vdd} pwl(0 0 6.25e-05 0 6.25625e-05 {vdd})
Ibias 0 IBIAS dc {ibias} pwl(0 0 6.25e-05 0 6.25625e-05 {ibias})

Xdut INP INN OUT IBIAS EN VDD VSS miller_ota_b

* load and charge-transfer network
CL    OUT VSS 3.4135e-12
Vloop OUT FB  dc 0 ac 1
Cf    FB  INN 2.0345e-12
Cs    CS  VS  1.52664051e-13
Vs    VS  0   dc 0.6 pwl(0 0.6 0.00025 0.6 0.0002500625 -1.39899713 0.0003125 -1.39899713 0.0003125625 0.6)

* Rrst closes the loop at beta = 1 (reset) and Rsel connects the sampling
* capacitor, each 1 Ohm at a control of 1 and 1e15 Ohm at 0. They are
* behavioural resistors because ngspice's sw element ignores its control in an
* AC run. The DC values of the controls serve the AC runs and the PWL values
* the transient. Rdc is lowered to 1 GOhm only for the charge-transfer AC run,
* where it sets the operating point against the gate leakage of the input pair.
Rrst  FB  INN r = 'pow(10, 15 - 15 * v(rst))'
Rsel  INN CS  r = 'pow(10, 15 - 15 * v(sel))'
Vrst  RST 0 dc 1 pwl(0 1 0.0001875 1 0.0001875625 0)
Vsel  SEL 0 dc 0 pwl(0 1 0.000375 1)
Rdc   FB  INN 1e15

* Every operating point starts from zero, and without a hint Newton fails
* at every one and falls to gmin stepping. Where that fails too, ngspice's
* transient fallback solves the point with the sources at t = 0, so with EN
* low. Hints on the inputs, the output and the bias diode (0.06 to 0.29 V
* over the corners and the bias range) let each point converge directly.
.nodeset v(inn)=0.6 v(fb)=0.6 v(out)=0.6 v(ibias)=0.2

.options reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
set num_threads=1
echo "beta_min 0.9302" > ota_setup.txt
echo "vcm 0.6" >> ota_setup.txt
echo "step_v 0.15" >> ota_setup.txt
echo "half_period_s 6.25e-05" >> ota_setup.txt
echo "tran_stop_s 0.000375" >> ota_setup.txt
echo "tran_max_step_s 3.125e-08" >> ota_setup.txt
echo "steps 2" >> ota_setup.txt
echo "ac_stop_hz 100000000" >> ota_setup.txt
echo "ac_points 181" >> ota_setup.txt
echo "swing_points 91" >> ota_setup.txt
echo "en_s 6.25e-05" >> ota_setup.txt
echo "release_s 0.0001875" >> ota_setup.txt
echo "noise_stop_hz 1000000" >> ota_setup.txt
echo "noise_points 141" >> ota_setup.txt
echo "band_low_hz 0.1" >> ota_setup.txt
echo "band_high_hz 125" >> ota_setup.txt
echo "white_hz 100000" >> ota_setup.txt
echo "members 1" >> ota_setup.txt
echo "member_s3_i2 1.33731 0.549137 18.7858" >> ota_setup.txt

* the bias this run was given, read back from its source
let ibias_run = @ibias[dc]
echo "ibias_a $&ibias_run" >> ota_setup.txt

* power-down, wake-up in reset, then one rising and one falling step
tran 6.25e-08 0.000375 0 3.125e-08
meas tran idd_off avg i(vdd) from=3.125e-05 to=6.25e-05
meas tran idd_on avg i(vdd) from=0.00015625 to=0.0001875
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
ac dec 20 0.1 100000000
let loop = -v(out) / v(fb)
let gain_db = db(loop[0])
print gain_db
wrdata ota_unity.dat loop

* Input-referred noise at beta = 1, from INP. The sweep runs on to
* 1000 kHz so that the record shows the white floor, which is read at
* 100 kHz, above the flicker corner and below the rise near the crossover.
noise v(out) vinp dec 20 0.1 1000000
setplot previous
wrdata ota_noise.dat inoise_spectrum

* loop gain in charge-transfer feedback
alter vrst dc = 0
alter vsel dc = 1
alter rdc = 1e9
ac dec 20 0.1 100000000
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
foreach level -0.45 -0.44 -0.43 -0.42 -0.41 -0.40 -0.39 -0.38 -0.37 -0.36 -0.35 -0.34 -0.33 -0.32 -0.31 -0.30 -0.29 -0.28 -0.27 -0.26 -0.25 -0.24 -0.23 -0.22 -0.21 -0.20 -0.19 -0.18 -0.17 -0.16 -0.15 -0.14 -0.13 -0.12 -0.11 -0.10 -0.09 -0.08 -0.07 -0.06 -0.05 -0.04 -0.03 -0.02 -0.01 0.00 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.10 0.11 0.12 0.13 0.14 0.15 0.16 0.17 0.18 0.19 0.20 0.21 0.22 0.23 0.24 0.25 0.26 0.27 0.28 0.29 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 0.39 0.40 0.41 0.42 0.43 0.44 0.45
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
