# Corner crossings of tgate and the op-amp groups

## 1. Corners

The four corners of the specification pair each MOS corner with one end of
the supply, the temperature and the passive spread. Before those corners
count as closed for a cell, its shortest testbench is run once at the
crossings that the ranges allow. Here every combination of the MOS corners
ss and ff, the passive corners wcs and bcs, the supply ends 1.08 and 1.32 V
and the temperature ends -40 and 85 C is run, which holds the four
crossings of the plan (ss at -40 C, ff at 85 C and 1.08 V, ss with bcs, ff
with wcs) at both ends of the remaining ranges. The mixed MOS corners sf
and fs are added at the two ends that stress the transmission gate
(-40 C, 1.08 V, wcs and 85 C, 1.32 V, bcs).

The corners are named x_MOS_RC_VDD_TEMP and are listed in
signoff/crossings.toml, which includes the sign-off configuration and adds
them. They are run outside CI on the extracted netlists that `signoff sim`
makes, by

    make build
    make crossings

which runs `signoff sim signoff/crossings.toml tgate ota_a ota_b` and keeps
its logs and figures in build/crossings, apart from the sign-off run.

## 2. Testbenches

Three testbenches are crossed. They are listed below.

| testbench | cell         | IBIAS                                  |
|-----------|--------------|----------------------------------------|
| tgate     | tgate        | none                                   |
| ota_a     | miller_ota_a | 17, 25 or 35 nA, the end each row names |
| ota_b     | miller_ota_b | 17, 25 or 35 nA, the end each row names |

Each op-amp row runs at the bias end that bounds it, as the sign-off
configuration states with `at`, so GBW, settling and wake are crossed at
17 nA, phase margin and supply current at 35 nA, and the rest at the
nominal 25 nA (miller_ota two-stage Miller op-amp, section 7.1). The
current window and the offset rows are held to tt by their own rows, so
the crossings do not move them, and the offset testbenches ota_offset_a
and ota_offset_b are not run here.

No crossing of the grouped op-amps has been run yet. Sections 3 and 4 give
the crossings of the earlier single op-amp, which show the corners that
bound each kind of figure, but their values do not hold for miller_ota_a
and miller_ota_b. The tgate figures there were taken on the tgate layout of
that commit, and they are run again with the op-amps.

## 3. Results of the single op-amp

The runs of this section and the next were made from commit 4afaa71 with
the hand-sized miller_ota of that commit in its one ota testbench, at the
24 corners of the crossings file of the commit that added this note, by
`signoff sim signoff/crossings.toml tgate`, then `ota`. Run with -j 3 next
to other work, the ota testbench took 4 min 16 s of wall time and
12 min 16 s of user time, and the tgate testbench 7 s of wall time.

Every row of both testbenches held at every crossing, so no crossing was
added as a project row or listed in signoff/pending. That ota testbench
fed the op-amp from an ideal 0.1 uA bias, so these figures say nothing of
the bias spread.

The worst figure of each row of that commit over the 24 corners is given
below, with the corner that sets it.

| row            | limit            | worst over the locked corners | worst over all 24 corners          |
|----------------|------------------|-------------------------------|------------------------------------|
| ota_gain       | at least 60 dB   | 67.39 dB at ss_hot            | 67.16 dB at x_ff_wcs_108_85        |
| ota_gbw        | at least 245.8 kHz | 416.5 kHz at ss_hot         | 400.7 kHz at x_ff_wcs_108_85       |
| ota_pm         | at least 60 deg  | 68.35 deg at ff_hot           | 67.58 deg at x_ss_bcs_132_m40      |
| ota_settle     | at most 10 us    | 4.941 us at ss_hot            | 5.647 us at x_ff_wcs_108_85        |
| ota_swing      | at least 300 mV  | 341.5 mV at ss_hot            | 338.9 mV at x_ff_wcs_108_85        |
| ota_idd_window | 1.40 to 1.58 uA  | 1.4586 to 1.4944 uA           | 1.4586 to 1.4944 uA                |
| tgate_ron      | at most 175 kOhm | 92.74 kOhm at ss_cold         | 92.74 kOhm at ss_cold              |
| tgate_leak     | at most 2 pA     | 1.320 pA at ff_hot            | 1.441 pA at x_ff_wcs_108_85        |

Fast transistors at the low supply and 85 C (x_ff_wcs_108_85) bound four
op-amp rows and the switch leakage, and lie outside the locked corners.
Its gain and swing lie within 0.3 dB and 2.6 mV of ss_hot, which has the
same supply and temperature, so those two are set by the supply and the
heat more than by the MOS corner. GBW and settling there are set by the
wcs compensation capacitor, since the same corner with bcs gives 482.3 kHz
and 4.410 us. The margins
left are 7.2 dB of gain, 63 % of GBW, 4.35 us of settling and 38.9 mV of
swing. The least phase margin comes with bcs capacitors, because the
compensation capacitor is then smaller against the same load.

The tgate testbench holds no kit passive, so the passive corner does not
move its figures, and its worst on-resistance stays at the locked ss_cold.
The mixed corners sf and fs set no worst figure of either testbench.

## 4. Figures of the single op-amp at every corner

The figures of the ota testbench are given below, copied from the
values.csv of the run.

| corner             | gain (dB) | GBW (kHz) | PM (deg) | settle (us) | swing (mV) | IDD (uA) |
|--------------------|-----------|-----------|----------|-------------|------------|----------|
| tt                 | 70.81     | 531.4     | 69.71    | 3.875       | 449.8      | 1.4761   |
| ss_cold            | 71.39     | 624.8     | 70.74    | 3.372       | 395.5      | 1.4586   |
| ss_hot             | 67.39     | 416.5     | 70.83    | 4.941       | 341.5      | 1.4691   |
| ff_hot             | 69.20     | 488.8     | 68.35    | 3.912       | 444.8      | 1.4944   |
| x_ss_wcs_108_m40   | 71.39     | 624.8     | 70.74    | 3.372       | 395.5      | 1.4586   |
| x_ss_wcs_108_85    | 67.39     | 416.5     | 70.83    | 4.941       | 341.5      | 1.4691   |
| x_ss_wcs_132_m40   | 74.29     | 634.3     | 70.67    | 3.312       | 449.9      | 1.4589   |
| x_ss_wcs_132_85    | 70.05     | 422.3     | 70.67    | 4.839       | 448.1      | 1.4694   |
| x_ss_bcs_108_m40   | 71.39     | 752.0     | 67.67    | 2.627       | 395.5      | 1.4586   |
| x_ss_bcs_108_85    | 67.39     | 501.3     | 67.84    | 3.844       | 341.5      | 1.4691   |
| x_ss_bcs_132_m40   | 74.29     | 763.7     | 67.58    | 2.577       | 449.9      | 1.4589   |
| x_ss_bcs_132_85    | 70.05     | 508.4     | 67.66    | 3.756       | 448.1      | 1.4694   |
| x_ff_wcs_108_m40   | 71.89     | 585.6     | 71.73    | 3.860       | 395.8      | 1.4836   |
| x_ff_wcs_108_85    | 67.16     | 400.7     | 71.47    | 5.647       | 338.9      | 1.4935   |
| x_ff_wcs_132_m40   | 74.53     | 593.9     | 71.67    | 3.701       | 449.9      | 1.4838   |
| x_ff_wcs_132_85    | 69.20     | 406.0     | 71.33    | 5.035       | 444.8      | 1.4944   |
| x_ff_bcs_108_m40   | 71.89     | 705.3     | 68.79    | 3.024       | 395.8      | 1.4836   |
| x_ff_bcs_108_85    | 67.16     | 482.3     | 68.51    | 4.410       | 338.9      | 1.4935   |
| x_ff_bcs_132_m40   | 74.53     | 715.5     | 68.71    | 2.898       | 449.9      | 1.4838   |
| x_ff_bcs_132_85    | 69.20     | 488.8     | 68.35    | 3.912       | 444.8      | 1.4944   |
| x_sf_wcs_108_m40   | 71.83     | 616.5     | 70.75    | 3.437       | 396.2      | 1.4649   |
| x_fs_wcs_108_m40   | 71.48     | 594.6     | 71.66    | 3.712       | 395.1      | 1.4773   |
| x_sf_bcs_132_85    | 69.74     | 504.5     | 67.66    | 3.788       | 446.6      | 1.4770   |
| x_fs_bcs_132_85    | 70.13     | 494.4     | 68.31    | 3.980       | 448.7      | 1.4861   |

The figures of the tgate testbench are given below, from the same run.

| corner             | ron (kOhm) | leak (pA) |
|--------------------|------------|-----------|
| tt                 | 30.30      | 0.0255    |
| ss_cold            | 92.74      | 0.0028    |
| ss_hot             | 63.65      | 0.6845    |
| ff_hot             | 15.39      | 1.3202    |
| x_ss_wcs_108_m40   | 92.74      | 0.0028    |
| x_ss_wcs_108_85    | 63.65      | 0.6845    |
| x_ss_wcs_132_m40   | 28.48      | 0.0070    |
| x_ss_wcs_132_85    | 27.92      | 0.9932    |
| x_ss_bcs_108_m40   | 92.74      | 0.0028    |
| x_ss_bcs_108_85    | 63.65      | 0.6845    |
| x_ss_bcs_132_m40   | 28.48      | 0.0070    |
| x_ss_bcs_132_85    | 27.92      | 0.9932    |
| x_ff_wcs_108_m40   | 31.00      | 0.0243    |
| x_ff_wcs_108_85    | 30.08      | 1.4408    |
| x_ff_wcs_132_m40   | 12.41      | 0.0776    |
| x_ff_wcs_132_85    | 15.39      | 1.3202    |
| x_ff_bcs_108_m40   | 31.00      | 0.0243    |
| x_ff_bcs_108_85    | 30.08      | 1.4408    |
| x_ff_bcs_132_m40   | 12.41      | 0.0776    |
| x_ff_bcs_132_85    | 15.39      | 1.3202    |
| x_sf_wcs_108_m40   | 48.94      | 0.0290    |
| x_fs_wcs_108_m40   | 46.09      | 0.0118    |
| x_sf_bcs_132_85    | 21.69      | 1.2477    |
| x_fs_bcs_132_85    | 18.60      | 0.9904    |
