* si_dsm top level

.subckt si_dsm iinp iinn clk pd bitstream ready vdd vss

* WAKE-UP SEQUENCER
xsequencer clk pd y clk_gated bias_en int_reset ready bitstream vdd vss wake_sequencer

* ANALOG CORE
xcore iinp iinn clk_gated pd bias_en int_reset y yb vdd vss si_dsm_core

* WIRE LOADS
* Estimated routing between blocks, 50 fF on every net that leaves a block.
cw_iinp iinp vss 50f
cw_iinn iinn vss 50f
cw_clk clk vss 50f
cw_pd pd vss 50f
cw_bitstream bitstream vss 50f
cw_ready ready vss 50f

.ends si_dsm

* The loop without the sequencer. Benches that need only the conversion drive its controls.
.subckt si_dsm_core iinp iinn clk_gated pd bias_en int_reset y yb vdd vss

* REFERENCE AND PHASES
xbias vdd vss bias_en ib_int1 ib_int2 ib_dac1 ib_dac2 ib_comp bias_ref
xphases vdd vss clk_gated pd p1 p1b p2 p2b p1d p1db p2d p2db clock_phases

* FIRST INTEGRATOR AND ITS DAC
xint1 vdd vss iinp iinn fb1p fb1n v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db int_reset ib_int1 si_integrator1
xdac1 vdd vss y yb p2d p2db fb1p fb1n ib_dac1 current_dac

* SECOND INTEGRATOR AND ITS DAC
xint2 vdd vss v1p v1n fb2p fb2n v2p v2n p1 p1b p2 p2b p1d p1db p2d p2db int_reset ib_int2 si_integrator2
xdac2 vdd vss y yb p2d p2db fb2p fb2n ib_dac2 current_dac

* QUANTIZER
xcomparator vdd vss v2p v2n p1 p1b p1d p1db p2d p2db int_reset y yb ib_comp comparator

* WIRE LOADS
cw_y y vss 50f
cw_yb yb vss 50f
cw_clk_gated clk_gated vss 50f
cw_bias_en bias_en vss 50f
cw_int_reset int_reset vss 50f
cw_ib_int1 ib_int1 vss 50f
cw_ib_int2 ib_int2 vss 50f
cw_ib_dac1 ib_dac1 vss 50f
cw_ib_dac2 ib_dac2 vss 50f
cw_ib_comp ib_comp vss 50f
cw_p1 p1 vss 50f
cw_p1b p1b vss 50f
cw_p2 p2 vss 50f
cw_p2b p2b vss 50f
cw_p1d p1d vss 50f
cw_p1db p1db vss 50f
cw_p2d p2d vss 50f
cw_p2db p2db vss 50f
cw_fb1p fb1p vss 50f
cw_fb1n fb1n vss 50f
cw_fb2p fb2p vss 50f
cw_fb2n fb2n vss 50f
cw_v1p v1p vss 50f
cw_v1n v1n vss 50f
cw_v2p v2p vss 50f
cw_v2n v2n vss 50f

.ends si_dsm_core
