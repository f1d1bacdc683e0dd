* The cells of bench pdet_lna
* lna_core
