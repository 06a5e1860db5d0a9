* WISKA core: leaf cells, coils and nets

* ngspice resolves this include from the folder of this file
.include wire_loads.spice

.subckt pll_core vdd vss ref pd band3 band2 band1 band0 trim2 trim1 trim0 cp_en preset
+ outp outn clk_logic clk_cnt wide_pulse

* bias
xbias vdd vss pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias

* oscillator and its coil
xvco vdd vss vtune band3 band2 band1 band0 vco_p vco_n ib_vco pchg vco
xlvco vco_p vco_n ind_vco
xwtank vco_p vco_n wire_tank

* Miller divide-by-2 and its centre-tapped coil
xmil vdd vss vco_p vco_n mil_p mil_n trim2 trim1 trim0 ib_mil pchg miller_core
xlmil mil_p mil_n vdd ind_mil
xwmil mil_p mil_n wire_mil

* feedback dividers
xcml vdd vss mil_p mil_n cml_p cml_n ib_cml cml_div2
xwcml cml_p cml_n wire_cml
xc2c vdd vss cml_p cml_n clk_hs ib_c2c cml2cmos
xwclk clk_hs wire_clk
xdiv8 vdd vss clk_hs fb tspc_div8
xwfb fb wire_fb

* logic clocks
xdivref vdd vss ref clk_logic tspc_div4
xdivfb vdd vss fb clk_cnt tspc_div4

* phase detector, pump and filter
xpfd vdd vss ref fb up upb dn dnb wide_pulse pfd
xcp vdd vss up upb dn dnb vcp ib_cp cp_en preset cp
xlf vcp vtune vss loop_filter

* output buffer
xob vdd vss vco_p vco_n outp outn ib_ob outbuf

.ends pll_core
