.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect stopin vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* generators and store
xteg teg teg_source voc={teg_voc}
xpeg pega pegb peg_source voc={peg_voc}
vvoc voc 0 {peg_voc}
crect rect 0 0.2u
xstore sto vddpin store_supply
vstopin sto stopin 0

* The run starts from a stated state: rect settled near the PEG's open-circuit peak, the TEG
* at open circuit, the store at the corner's supply. The PEG crests at 6.25 ms, inside the
* first open interval, and the first period after reset ends at 25.7 ms.
.ic v(teg)={teg_voc} v(xstore.charge)={vdd} v(sto)={vdd} v(rect)={peg_voc-0.05}

* clock and reset
vclk clkdrive 0 pulse(0 {vdd} 50u 10n 10n 49.99u 100u)
xclkpad clkdrive clk pad
vrst rstdrive 0 pwl(0 0 100u 0 100.01u {vdd})
xrstpad rstdrive rst_n pad

.option method=gear reltol=1e-4 chgtol=1e-17
.save v(voc) v(rect) v(sto) v(teg) i(vstopin) v(xdut.sel) v(xdut.sw_peg) v(xdut.sw_teg)
+ v(xdut.xanalog.xrect.gatea) v(xdut.xanalog.xrect.gateb) v(xdut.en) v(pega) v(pegb)
