"""Static-mode characterisation of the cells with ngspice, into Liberty."""
