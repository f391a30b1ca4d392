* corner header for the trim bench tests
.temp -40
.param vdd=1.62
