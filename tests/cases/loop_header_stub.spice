* corner header stand-in for deck tests; the loop deck tests never simulate
.param vdd=1.8
