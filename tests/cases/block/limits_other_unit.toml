# Counter clock row in GHz

[[spec]]
name = "counter_clock_typ"
figure = "handshake.rate_mhz"
min = 0.4
unit = "GHz"
corners = ["typ"]
