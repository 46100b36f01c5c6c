[[spec]]
name = "comparator_offset"
figure = "offset.offset_mv"
max = 1.5
unit = "mV"

[[spec]]
name = "comparator_delay"
figure = "offset.delay_us"
max = 4
unit = "us"
