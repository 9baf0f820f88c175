miller_ota_a offset testbench: unity feedback at VCM
* ---------------------------------------------------------------------------
* ota_offset_a.sp  input offset of miller_ota_a in unity feedback
* ---------------------------------------------------------------------------
* rendered by erisc netlist from erisc/templates/benches/ota_offset.sp.j2, design/ecg_lpf.toml and build/ecg_lpf/sized.json

* OUT is tied to INN, so OUT sits at VCM plus the input offset. signoff
* applies the kit's mismatch models to each sample of the offset row.

* supplies and bias
.param ibias = 2.5e-08
Vdd   VDD   0 {vdd}
Vss   VSS   0 0
Vinp  INP   0 0.6
Ven   EN    0 {vdd}
Ibias 0 IBIAS {ibias}

Xdut INP OUT OUT IBIAS EN VDD VSS miller_ota_a

* hints as in the ota testbench, so that the point converges directly
.nodeset v(out)=0.6 v(ibias)=0.3

.options reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
set num_threads=1
op
let offset_mv = (v(out) - 0.6) * 1e3
print offset_mv
.endc
.end
