# Two counter clock rows for the typical corner

[[spec]]
name = "counter_clock_typ"
figure = "handshake.rate_mhz"
min = 400
unit = "MHz"
corners = ["typ"]

[[spec]]
name = "counter_clock_both"
figure = "handshake.rate_mhz"
min = 250
unit = "MHz"
corners = ["typ", "slow"]
