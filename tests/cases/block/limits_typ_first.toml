# Counter clock rows, typical corner first

kind = "cells"

[[corner]]
name = "typ"

[[spec]]
name = "counter_clock_typ"
figure = "handshake.rate_mhz"
min = 400
unit = "MHz"
corners = ["typ"]

[[spec]]
name = "counter_clock_slow"
figure = "handshake.rate_mhz"
min = 250
unit = "MHz"
corners = ["slow"]

[[spec]]
name = "arbiter_offset"
figure = "arbiter.offset_ps"
max = 5
unit = "ps"
corners = ["typ", "slow"]
