* The channel, the photodiode model and bond wires, and the channel's loads

* The channel comes first in every deck, so that a mismatch sample draws the same values for its
* devices whatever else the deck holds: ngspice hands out the draws in the order of the instances.
xdut in detect sign cal_done code5 code4 code3 code2 code1 code0 half quarter
+ trim4 trim3 trim2 trim1 trim0
+ vdd_rgc vdd_gain vdd_lim vdd_aux vss vss_pd kasor

* trim register, static: 16 is its reset code, and a bench that trims sets trim_code after this
.param trim_code=16
vtrim4_src trim4_reg vss dc {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3_src trim3_reg vss dc {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2_src trim2_reg vss dc {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1_src trim1_reg vss dc {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0_src trim0_reg vss dc {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
rtrim4 trim4_reg trim4 1k
rtrim3 trim3_reg trim3 1k
rtrim2 trim2_reg trim2 1k
rtrim1 trim1_reg trim1 1k
rtrim0 trim0_reg trim0 1k

* photodiode: sources of its current attach to pd_junction
cpd pd_junction 0 500f
rpd pd_junction pd_series 50
lbond pd_series bond_mid 4.3n
rbond bond_mid in 1.35

* vss_pd is bonded beside the photodiode's anode
lbond_pd vss_pd bond_pd_mid 4.3n
rbond_pd bond_pd_mid 0 1.35

* the logic's synchroniser on sign, the TDC on detect
csign sign vss 10f
xtdc detect vss vss vdd_dig vdd_dig tdc_in sky130_fd_sc_hd__buf_2
ctdc detect vss 20f
ctdc_out tdc_in vss 5f
