WISKA oscillator tank Q of every band at mid-rail

.include $ROOT/spice/ind_vco.spice
.include $ROOT/spice/ind_mil.spice
.include $ROOT/spice/wire_loads.spice

* bias cell with pd low from the start, so pchg is low in the operating point
xbias vdd vss vss ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias
xlcml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlc2c ib_c2c ib_c2c vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
xlcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1

* oscillator with its coil and loads, a sense source in each tank line
xvco vdd vss vtune band3 band2 band1 band0 tp tn ib_vco pchg vco
vsp outp tp 0
vsn outn tn 0
xcoil outp outn ind_vco
xwtank outp outn wire_tank
xmil vdd vss outp outn milp miln trim2 trim1 trim0 ib_mil pchg miller_core
xmilcoil milp miln vdd ind_mil
xwmil milp miln wire_mil
xob vdd vss outp outn obp obn ib_ob outbuf
cobp obp vss 100f
cobn obn vss 100f

* unit test current into outp and out of outn
iac outn outp dc 0 ac 1

vdd vdd 0 {vdd}
vss vss 0 0
vtune vtune 0 {vdd/2}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

.control
set num_threads=1
set qmin = 1e9
set swmin = 1e9

* Loaded Q of each band at its resonance. The tank's loss is what the test current sees there
* less the core's own negative conductance, read at 10 MHz where the tank's reactances are out
* of the way.
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  * set the band and the trim code that the loop's trim map gives it
  compose trimmap values 0 1 1 2 2 3 3 3 4 5 5 5 6 6 7 7
  let supply = @vdd[dc]
  let index = $band
  let code = index
  let bit = 0
  while bit < 4
    let level = (code - 2 * floor(code / 2)) * supply
    alter vband$&bit dc = $&level
    let code = floor(code / 2)
    let bit = bit + 1
  end
  let code = trimmap[index]
  let bit = 0
  while bit < 3
    let level = (code - 2 * floor(code / 2)) * supply
    alter vtrim$&bit dc = $&level
    let code = floor(code / 2)
    let bit = bit + 1
  end

  * read the core's conductance
  ac lin 1 10e6 10e6
  let ycell = (i(vsp) - i(vsn)) / 2 / (v(tp) - v(tn))
  let gcell = real(ycell)
  set gcore = "$&gcell"

  * find the resonance and the tank's slope and loss there
  ac lin 801 3.6e9 6.0e9
  let ytank = 1 / (v(outp) - v(outn))
  let btank = imag(ytank)
  let gtank = real(ytank)
  let slope = deriv(btank)
  meas ac f{$band} when btank=0 cross=1
  meas ac g{$band} find gtank at=f{$band}
  meas ac s{$band} find slope at=f{$band}
  let q = f{$band} * s{$band} / (2 * (g{$band} - $gcore))
  let fghz = f{$band} / 1e9
  echo b{$band}_q = $&q
  echo b{$band}_f0_ghz = $&fghz
  let worst = $qmin
  if q < worst
    set qmin = "$&q"
  end
end
echo "q_min = $qmin"

* Q of each closed bank switch branch at 4.3 GHz (band 0, every bit closed). The voltage across
* the switch against the voltage across its two MIM plates gives the branch's R against its X.
foreach bit 0 1 2 3
  alter vband$bit dc = 0
end
ac lin 1 4.3e9 4.3e9
foreach bit 0 1 2 3
  let vsw = v(xvco.bank{$bit}p) - v(xvco.bank{$bit}n)
  let vmim = v(outp) - v(xvco.bank{$bit}p) + v(xvco.bank{$bit}n) - v(outn)
  let ratio = vsw / vmim
  let qsw = (1 + real(ratio)) / imag(ratio)
  echo sw{$bit}_q = $&qsw
  let worst = $swmin
  if qsw < worst
    set swmin = "$&qsw"
  end
end
echo "sw_q_min = $swmin"

* CPU time of this run
shell echo ngspice_cpu_ticks `cut -d" " -f14-15 /proc/$$/stat` `getconf CLK_TCK`
.endc
.end
