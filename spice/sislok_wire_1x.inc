* wire loads, not spread over corners
.param wire_cap=0.15f
.param sampler_wire=5f
