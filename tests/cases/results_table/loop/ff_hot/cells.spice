* ota, extracted by the project
* ota
.subckt ota a b
.ends
