* integ1_sc, extracted by the project
* integ1_sc
.subckt integ1_sc a b
.ends
