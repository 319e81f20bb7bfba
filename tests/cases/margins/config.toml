[[spec]]
name = "band_room"
figure = "ring.room_pct"
min = 11
unit = "%"
about = "least room (schematic)"
