* cahpga logic in d_cosim, Icarus image built by make logic

* Bit k of each vector below is the logic pin at position k of its list.
* d_cosim takes every vector port most significant bit first, which is why the
* digital nodes on the instance run from the top bit down.
*
* line_in[28:0]     CLK RST_N DCOC_VALID COMP GAIN0..4 FDT0..4 RDT0..4 RUT0..4 FUT0..4
* timing_in[17:0]   CONS0..3 WINDOW0..7 SETTLE0..5
* dac_out[24:0]     T0..T14 M0..M6 B0..B2
* status_out[21:0]  C0 C8 C16 C24 C32 F0 F2 F4 F6 CODE0..CODE9 DONE COMP_EN COMP_CLK

.subckt cahpga_logic_wrap DVDD DVSS
+ CLK RST_N DCOC_VALID COMP GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 FDT0 FDT1 FDT2 FDT3 FDT4 RDT0
+ RDT1 RDT2 RDT3 RDT4 RUT0 RUT1 RUT2 RUT3 RUT4 FUT0 FUT1 FUT2 FUT3 FUT4 CONS0 CONS1
+ CONS2 CONS3 WINDOW0 WINDOW1 WINDOW2 WINDOW3 WINDOW4 WINDOW5 WINDOW6 WINDOW7 SETTLE0
+ SETTLE1 SETTLE2 SETTLE3 SETTLE4 SETTLE5
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 M0 M1 M2 M3 M4 M5 M6 B0 B1 B2 C0 C8
+ C16 C24 C32 F0 F2 F4 F6 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ DONE COMP_EN COMP_CLK

* input bridges
* Both thresholds sit at dvdd/2 so that no input passes through the unknown state.
* Icarus would take 0-x-1 on CLK as two rising edges.
ain [
+ CLK RST_N DCOC_VALID COMP GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 FDT0 FDT1 FDT2 FDT3 FDT4 RDT0
+ RDT1 RDT2 RDT3 RDT4 RUT0 RUT1 RUT2 RUT3 RUT4 FUT0 FUT1 FUT2 FUT3 FUT4 CONS0 CONS1
+ CONS2 CONS3 WINDOW0 WINDOW1 WINDOW2 WINDOW3 WINDOW4 WINDOW5 WINDOW6 WINDOW7 SETTLE0
+ SETTLE1 SETTLE2 SETTLE3 SETTLE4 SETTLE5
+ ] [
+ d_clk d_rst_n d_dcoc_valid d_comp d_gain0 d_gain1 d_gain2 d_gain3 d_gain4 d_fdt0
+ d_fdt1 d_fdt2 d_fdt3 d_fdt4 d_rdt0 d_rdt1 d_rdt2 d_rdt3 d_rdt4 d_rut0 d_rut1 d_rut2
+ d_rut3 d_rut4 d_fut0 d_fut1 d_fut2 d_fut3 d_fut4 d_cons0 d_cons1 d_cons2 d_cons3
+ d_window0 d_window1 d_window2 d_window3 d_window4 d_window5 d_window6 d_window7
+ d_settle0 d_settle1 d_settle2 d_settle3 d_settle4 d_settle5
+ ] logic_in_bridge
.model logic_in_bridge adc_bridge(in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p)

* controller
* ngspice lowers the case of the vvp path, so the project root must be a lower-case path.
alogic [
+ d_fut4 d_fut3 d_fut2 d_fut1 d_fut0 d_rut4 d_rut3 d_rut2 d_rut1 d_rut0 d_rdt4 d_rdt3
+ d_rdt2 d_rdt1 d_rdt0 d_fdt4 d_fdt3 d_fdt2 d_fdt1 d_fdt0 d_gain4 d_gain3 d_gain2
+ d_gain1 d_gain0 d_comp d_dcoc_valid d_rst_n d_clk
+ d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0 d_window7 d_window6
+ d_window5 d_window4 d_window3 d_window2 d_window1 d_window0 d_cons3 d_cons2 d_cons1
+ d_cons0
+ ] [
+ d_b2 d_b1 d_b0 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9
+ d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_comp_clk d_comp_en d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_f6 d_f4 d_f2 d_f0 d_c32 d_c24 d_c16 d_c8 d_c0
+ ] cahpga_logic_image
.model cahpga_logic_image d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/cahpga_logic.vvp"] delay=100p

* output bridges
aout [
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_m0
+ d_m1 d_m2 d_m3 d_m4 d_m5 d_m6 d_b0 d_b1 d_b2 d_c0 d_c8 d_c16 d_c24 d_c32 d_f0 d_f2
+ d_f4 d_f6 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_done d_comp_en d_comp_clk
+ ] [
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 M0 M1 M2 M3 M4 M5 M6 B0 B1 B2 C0 C8
+ C16 C24 C32 F0 F2 F4 F6 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ DONE COMP_EN COMP_CLK
+ ] logic_out_bridge
.model logic_out_bridge dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise=0.5n t_fall=0.5n)

.ends cahpga_logic_wrap
