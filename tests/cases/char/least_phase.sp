* obp_pgen_1 at the slow corner: one CLK phase trial with eight latches on P, by ngspice measures, apart from the characteriser
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.include {netlist}
.include {latch}
.temp 125

Xcell CLK P VDD VSS obp_pgen_1
Vsupply VDD 0 1.08
Vground VSS 0 0
Cwire P 0 {wire}f

* latches 1 to 4 take D and latches 5 to 8 its complement, so one trial writes both values
Xlatch1 q1 d P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch2 q2 d P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch3 q3 d P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch4 q4 d P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch5 q5 db P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch6 q6 db P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch7 q7 db P reset_b VDD VSS sg13g2_dlhrq_1
Xlatch8 q8 db P reset_b VDD VSS sg13g2_dlhrq_1

* the first CLK pulse has long phases and stores D low; D rises before the trial edge and falls after it
Vclk CLK 0 PWL({clock})
Vd d 0 PWL(0 0 {move}n 0 {moved}n 1.08 {back}n 1.08 {returned}n 0)
Vdb db 0 PWL(0 1.08 {move}n 1.08 {moved}n 0 {back}n 0 {returned}n 1.08)
Vreset reset_b 0 PWL(0 0 0.3n 0 0.32n 1.08)

.control
set num_threads=1
tran 5p {stop}n
meas tran reference_edge when v(CLK)=0.54 rise=1
meas tran reference_rise when v(P)=0.54 rise=1
meas tran reference_fall when v(P)=0.54 fall=1
meas tran trial_edge when v(CLK)=0.54 rise=2
meas tran trial_rise when v(P)=0.54 rise=2
meas tran trial_fall when v(P)=0.54 fall=2
meas tran again when v(P)=0.54 rise=3
meas tran peak max v(P) from={begin}n to={stop}n
meas tran before1 find v(q1) at={begin}n
meas tran before2 find v(q2) at={begin}n
meas tran before3 find v(q3) at={begin}n
meas tran before4 find v(q4) at={begin}n
meas tran before5 find v(q5) at={begin}n
meas tran before6 find v(q6) at={begin}n
meas tran before7 find v(q7) at={begin}n
meas tran before8 find v(q8) at={begin}n
meas tran after1 find v(q1) at={stop}n
meas tran after2 find v(q2) at={stop}n
meas tran after3 find v(q3) at={stop}n
meas tran after4 find v(q4) at={stop}n
meas tran after5 find v(q5) at={stop}n
meas tran after6 find v(q6) at={stop}n
meas tran after7 find v(q7) at={stop}n
meas tran after8 find v(q8) at={stop}n
.endc
.end
