.include cells/gabtep_analog.spice

.subckt gabtep teg pega pegb rect sto vdd vss clk rst_n trim0 trim1 trim2 trim3
xanalog teg pega pegb rect sto vdd vss trim0 trim1 trim2 trim3
+ strobe sample1 sample2 sel sw_teg sw_peg cmp en peak gabtep_analog

* sequencer through d_cosim
ain [clk rst_n cmp en peak] [dclk drst_n dcmp den dpeak] to_logic
aseq [dclk drst_n dcmp den dpeak] [dopen dstrobe dsample1 dsample2 dsel dsw_teg dsw_peg] sequencer_logic
aout [dstrobe dsample1 dsample2 dsel dsw_teg dsw_peg]
+ [bstrobe bsample1 bsample2 bsel bsw_teg bsw_peg] from_logic

* transistor drivers after the bridges
xbstrobe bstrobe strobe vdd vss logic_buffer
xbsample1 bsample1 sample1 vdd vss logic_buffer
xbsample2 bsample2 sample2 vdd vss logic_buffer
xbsel bsel sel vdd vss logic_buffer
xbsw_teg bsw_teg sw_teg vdd vss logic_buffer
xbsw_peg bsw_peg sw_peg vdd vss logic_buffer

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
* One threshold at vdd/2, as a CMOS input switches. With a band between two thresholds a time
* point inside it passed x to the sequencer, and posedge clk fired on 0 to x and again on x to 1.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.ends
