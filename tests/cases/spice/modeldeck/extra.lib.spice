* A second library file, called by section with '.lib FILE SECTION'.
.lib extra_tt
.param res_scale = 1.5
.include "models/res.spice"
.endl extra_tt

.lib diode_tt
.model dfast d is=1e-14 n={res_scale}
.endl diode_tt
