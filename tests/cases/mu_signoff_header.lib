* stands in for a sign-off header: typical models at 25 C
.lib cornerMOShv.lib mos_tt
.temp 25
