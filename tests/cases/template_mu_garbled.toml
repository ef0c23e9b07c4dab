mu = "two point six
