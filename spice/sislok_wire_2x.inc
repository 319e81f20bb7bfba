* wire loads doubled, standing in for layout parasitics
.param wire_cap=0.30f
.param sampler_wire=10f
