# Counter clock row whose min is text

[[spec]]
name = "counter_clock_typ"
figure = "handshake.rate_mhz"
min = "400"
unit = "MHz"
corners = ["typ"]
