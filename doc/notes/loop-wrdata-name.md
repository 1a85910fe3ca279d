# Wave file name in the loop decks

The loop decks first wrote their waves with `wrdata waves_$curplot.txt`. In batch mode ngspice does not expand
`$curplot` there and stopped with "curplot.txt: no such variable". Each run now writes `NAME_waves.txt` under the
name that the script gives it.
