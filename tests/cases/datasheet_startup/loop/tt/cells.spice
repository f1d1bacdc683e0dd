* The cells of bench loop
* lna_core
