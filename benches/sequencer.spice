* ----------------------------------------------------------------------------
* sequencer.spice   access sequencer in d_cosim with its bridges
* ----------------------------------------------------------------------------
* The deck provides clken, rst_n, speed, write and read. The 80 MHz
* clock rises at whole multiples of 12.5 ns while clken is high, and clken
* must move only while the clock is low. It is gated as logic, so a stopped
* clock costs the analog solver nothing, and it reaches d_cosim through a
* bridge pair, because Icarus fails with a time reversal when an event
* reaches it ahead of the analog solution. Only one analysis
* may run in a deck that holds this, because d_cosim does not start again.
* rst_n must start high and fall, because Icarus runs the reset branch only
* on an edge and leaves every register unknown otherwise.
* The bridge delay is a dfrbp_1 clock-to-output time and the output ramps
* are a sg13g2_buf_1 into 10 fF, from the kit's typical Liberty.
Vseq_osc seq_osc  0  1
Aseq_osc seq_osc seq_clkfree                                              seq_clock
Aseq_en  [clken] [seq_clken]                                             seq_adc
Aseq_and [seq_clkfree seq_clken] seq_clkgate                              seq_gate
Aseq_clk [seq_clkgate] [clk]                                              seq_dac
Aseq_in  [clk rst_n speed write read]
+        [seq_clk seq_rst_n seq_speed seq_write seq_read]                  seq_adc
Aseq     [seq_clk seq_rst_n seq_speed seq_write seq_read]
+        [seq_fb seq_sin seq_sout
+         seq_sel15 seq_sel14 seq_sel13 seq_sel12 seq_sel11 seq_sel10 seq_sel9 seq_sel8
+         seq_sel7  seq_sel6  seq_sel5  seq_sel4  seq_sel3  seq_sel2  seq_sel1 seq_sel0
+         seq_busy seq_valid]                                                 seq_logic
* Output skew
* The deck sets seq_skew, the bound on the sequencer's output skew at the
* row's pins. fb's opening edge is moved late by seq_skew and its closing
* edge early by seq_skew against every other line, which is the worse
* direction at each of the slot's edge steps (fb before bot and sel when a
* write ends or a read starts, sel and sout before fb when a read ends).
Aseq_lfb  seq_fb    seq_fbd    seq_lagfb
Aseq_lsin seq_sin   seq_sind   seq_lag
Aseq_lsou seq_sout  seq_soutd  seq_lag
Aseq_l15  seq_sel15 seq_sel15d seq_lag
Aseq_l14  seq_sel14 seq_sel14d seq_lag
Aseq_l13  seq_sel13 seq_sel13d seq_lag
Aseq_l12  seq_sel12 seq_sel12d seq_lag
Aseq_l11  seq_sel11 seq_sel11d seq_lag
Aseq_l10  seq_sel10 seq_sel10d seq_lag
Aseq_l9   seq_sel9  seq_sel9d  seq_lag
Aseq_l8   seq_sel8  seq_sel8d  seq_lag
Aseq_l7   seq_sel7  seq_sel7d  seq_lag
Aseq_l6   seq_sel6  seq_sel6d  seq_lag
Aseq_l5   seq_sel5  seq_sel5d  seq_lag
Aseq_l4   seq_sel4  seq_sel4d  seq_lag
Aseq_l3   seq_sel3  seq_sel3d  seq_lag
Aseq_l2   seq_sel2  seq_sel2d  seq_lag
Aseq_l1   seq_sel1  seq_sel1d  seq_lag
Aseq_l0   seq_sel0  seq_sel0d  seq_lag
Aseq_lbsy seq_busy  seq_busyd  seq_lag
Aseq_lval seq_valid seq_validd seq_lag

Aseq_out [seq_fbd seq_sind seq_soutd
+         seq_sel15d seq_sel14d seq_sel13d seq_sel12d seq_sel11d seq_sel10d seq_sel9d seq_sel8d
+         seq_sel7d  seq_sel6d  seq_sel5d  seq_sel4d  seq_sel3d  seq_sel2d  seq_sel1d seq_sel0d
+         seq_busyd seq_validd]
+        [fb sin sout sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+         sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 busy valid]                  seq_dac

.model seq_clock d_osc      cntl_array=[0 1] freq_array=[80e6 80e6] duty_cycle=0.5
+                init_phase=180    rise_delay=1p     fall_delay=1p
.model seq_gate  d_and      rise_delay=1p     fall_delay=1p
.model seq_adc   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+                rise_delay=1p     fall_delay=1p
.model seq_logic d_cosim    simulation="ivlng"
+                sim_args=["$ROOT/build/spuram_sequencer.vvp"]
+                delay=0.24n

.model seq_lag   d_buffer   rise_delay={seq_skew + 1p}   fall_delay={seq_skew + 1p}
.model seq_lagfb d_buffer   rise_delay=1p               fall_delay={2*seq_skew + 1p}
.model seq_dac   dac_bridge out_low=0     out_high={vdd} out_undef={0.5*vdd}
+                t_rise=90p        t_fall=70p

