# A copy's configuration stage: its own tie pair into an HAOI21_X1.
design = "ties"
supplies = ["VDD", "VSS"]
physical = ["TAP", "FILL"]
ties = ["TIEHI", "TIELO"]

[ports]
din = "input"
dout = "output"

[instances]
u_tiehi_a = "TIEHI"
u_tielo_a = "TIELO"
u_cfg_a = "HAOI21_X1"

[nets]
din = ["PIN din", "u_cfg_a A1"]
hi_a = ["u_tiehi_a HI", "u_cfg_a A2"]
lo_a = ["u_tielo_a LO", "u_cfg_a B1"]
dout = ["u_cfg_a Y", "PIN dout"]
