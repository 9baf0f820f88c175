fl_probe two-integrator switched-capacitor loop for the simulation cost probe
* ---------------------------------------------------------------------------
* loop.sp  damped Fleischer-Laker biquad of miller_ota_a and tgate cells
* ---------------------------------------------------------------------------
* The runner (erisc/probe.py) puts the kit models, the two cell netlists and
* the parameters periods and edge above this body, and the options, saves and
* .control block below it. Node CM is the analog ground.
*
* The op-amp is miller_ota_a, the group that serves the integrators of
* sections 1 and 2, fed at the nominal bias of its sizing.

* clock and signal
.param fclk      = 8000
.param period    = {1 / fclk}
.param gap       = 1u
.param width     = {period / 2 - gap - 2 * edge}
.param amplitude = 0.1
.param ftone     = 200

* read by the .control block, sample being where P2 starts to fall
.csparam period  = {period}
.csparam periods = {periods}
.csparam sample  = {period / 2 + width}
.csparam ftone   = {ftone}

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------

Vdd  VDD 0 1.2
Vss  VSS 0 0
Vcm  CM  0 0.6
Ven  EN  0 1.2
Ib1  0   IB1 25n
Ib2  0   IB2 25n
Vin  IN  CM  sin(0 {amplitude} {ftone})

* P1 is high from each period's start, so every switched capacitor has a DC
* path at the operating point. P2 is high from the half period. The two are
* apart by gap between the end of one edge and the start of the next.
Vp1  P1  0 pulse(1.2 0   {width}             {edge} {edge} {period - width - 2 * edge} {period})
Vp1b P1B 0 pulse(0   1.2 {width}             {edge} {edge} {period - width - 2 * edge} {period})
Vp2  P2  0 pulse(0   1.2 {period / 2 - edge} {edge} {edge} {width}                     {period})
Vp2b P2B 0 pulse(1.2 0   {period / 2 - edge} {edge} {edge} {width}                     {period})

* ---------------------------------------------------------------------------
* integrator 1: G from IN (P1 sample), C from V2 (P2, inverting)
* ---------------------------------------------------------------------------

Xop1 CM X1 V1 IB1 EN VDD VSS miller_ota_a

XD1 X1 V1 cap_cmim w=5.77u l=5.77u
XD2 X1 V1 cap_cmim w=5.77u l=5.77u
XD3 X1 V1 cap_cmim w=5.77u l=5.77u
XD4 X1 V1 cap_cmim w=5.77u l=5.77u
XD5 X1 V1 cap_cmim w=5.77u l=5.77u
XD6 X1 V1 cap_cmim w=5.77u l=5.77u
XD7 X1 V1 cap_cmim w=5.77u l=5.77u
XD8 X1 V1 cap_cmim w=5.77u l=5.77u

XG_1 IN  GL P1 P1B VDD VSS tgate
XG_2 GL  CM P2 P2B VDD VSS tgate
XG_3 GR  CM P1 P1B VDD VSS tgate
XG_4 GR  X1 P2 P2B VDD VSS tgate
XG1  GR  GL cap_cmim w=5.77u l=5.77u
XG2  GR  GL cap_cmim w=5.77u l=5.77u

XC_1 V2  CL P2 P2B VDD VSS tgate
XC_2 CL  CM P1 P1B VDD VSS tgate
XC_3 CR  CM P1 P1B VDD VSS tgate
XC_4 CR  X1 P2 P2B VDD VSS tgate
XC1  CR  CL cap_cmim w=5.77u l=5.77u
XC2  CR  CL cap_cmim w=5.77u l=5.77u

* ---------------------------------------------------------------------------
* integrator 2: A from V1 (P1 sample), damping F from V2 (P2, inverting)
* ---------------------------------------------------------------------------

Xop2 CM X2 V2 IB2 EN VDD VSS miller_ota_a

XB1 X2 V2 cap_cmim w=5.77u l=5.77u
XB2 X2 V2 cap_cmim w=5.77u l=5.77u
XB3 X2 V2 cap_cmim w=5.77u l=5.77u
XB4 X2 V2 cap_cmim w=5.77u l=5.77u
XB5 X2 V2 cap_cmim w=5.77u l=5.77u
XB6 X2 V2 cap_cmim w=5.77u l=5.77u
XB7 X2 V2 cap_cmim w=5.77u l=5.77u
XB8 X2 V2 cap_cmim w=5.77u l=5.77u

XA_1 V1  AL P1 P1B VDD VSS tgate
XA_2 AL  CM P2 P2B VDD VSS tgate
XA_3 AR  CM P1 P1B VDD VSS tgate
XA_4 AR  X2 P2 P2B VDD VSS tgate
XA1  AR  AL cap_cmim w=5.77u l=5.77u
XA2  AR  AL cap_cmim w=5.77u l=5.77u

XF_1 V2  FL P2 P2B VDD VSS tgate
XF_2 FL  CM P1 P1B VDD VSS tgate
XF_3 FR  CM P1 P1B VDD VSS tgate
XF_4 FR  X2 P2 P2B VDD VSS tgate
XF1  FR  FL cap_cmim w=5.77u l=5.77u
XF2  FR  FL cap_cmim w=5.77u l=5.77u

* The summing nodes and outputs have no DC path of their own, so the
* operating point holds them at VCM and the transient releases them.
.ic v(X1)=0.6 v(V1)=0.6 v(X2)=0.6 v(V2)=0.6
