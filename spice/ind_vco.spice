* VCO tank coil
* L 1.5 nH differential, Q 10 at 4.8 GHz
.subckt ind_vco p n
Lseries p mid 1.5n
Rseries mid n 4.45
Cshuntp p subp 12f
Rshuntp subp 0 150
Cshuntn n subn 12f
Rshuntn subn 0 150
.ends ind_vco
