# Counter clock row cut short

[[spec]]
name = "counter_clock_typ"
figure = "handshake.rate_mhz"
min =
