mu_vm = 2.6
