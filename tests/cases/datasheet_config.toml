include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "rppd_swing"
figure = "headroom.dc_vpp_v"
min = 0.34
max = 0.46
unit = "V"
about = "DC swing at the rppd crossings"

[[spec]]
name = "tail_dip"
figure = "driver_cell.tail_dip_mv"
max = 15
unit = "mV"
about = "Tail dip at a transition"

[[spec]]
name = "model_sfdr_nominal"
figure = "model.sfdr_min_dbc"
min = 55
corners = ["tt"]
reason = "a row added after the run"
unit = "dBc"
about = "Model SFDR to 40 MHz without mismatch"
