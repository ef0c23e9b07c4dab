[site]
name = "hitox33_site"
width = 0.48
height = 7.56
[rails
width = 0.44
