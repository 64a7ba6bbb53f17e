* Poly resistor model.
.model res_poly r rsh={100*res_scale}
