# Counter clock rows, slow corner first

[[spec]]
name = "arbiter_offset"
figure = "arbiter.offset_ps"
max = 5
unit = "ps"
corners = ["typ", "slow"]

[[spec]]
name = "counter_clock_slow"
figure = "handshake.rate_mhz"
min = 250.5
unit = "MHz"
corners = ["slow"]

[[spec]]
name = "counter_clock_typ"
figure = "handshake.rate_mhz"
min = 401
unit = "MHz"
corners = ["typ"]
