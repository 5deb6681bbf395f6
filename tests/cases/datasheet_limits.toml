kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "deviation"
figure = "dcsweep.deviation_lsb"
max = 1.5
unit = "LSB"
about = "Deviation from the ideal sine"

[[spec]]
name = "sfdr_10m94"
figure = "tone.sfdr_dbc"
min = 50
unit = "dBc"
about = "SFDR at 10.94 MHz"

[[spec]]
name = "offset_inl"
figure = "offset_inl.inl_lsb"
max = 0.5
samples = 3
unit = "LSB"
about = "Offset-DAC INL"

[[spec]]
name = "model_sfdr_40m"
figure = "model.sfdr_min_dbc"
min = 55
unit = "dBc"
about = "Model SFDR to 40 MHz"

[[spec]]
name = "pd_logic_leakage"
figure = "pd.ivddd_ua"
stretch = true
corners = ["ff_hot"]
reason = "reported"
unit = "uA"
about = "Decode leakage in power-down"
