* The cells of bench mu_sweep
* lna_core, extracted by the project
