mu = -2.6
