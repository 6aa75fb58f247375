* The cells of bench compress
* khumbu_pa_core, extracted by the project
.subckt khumbu_pa_core dp dn gp gn vcas vss
.ends
