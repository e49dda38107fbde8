=========  ===================  ===================  ===================
Corner     -20 C (uA, dB)       27 C (uA, dB)        70 C (uA, dB)
=========  ===================  ===================  ===================
tt          31.943,  +1.62       26.506,  +0.00       22.745,  -1.33
slow_cold   28.029,  +1.63       23.241,  +0.00       19.912,  -1.34
fast_hot    37.037,  +1.61       30.766,  +0.00       26.425,  -1.32
=========  ===================  ===================  ===================
