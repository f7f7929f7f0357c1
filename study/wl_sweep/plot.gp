# Input-pair study plot

# Called by table.tcl with data, out and run set.
set terminal svg size 900,700 font "sans,11"
set output out
set termoption noenhanced
set multiplot layout 2,2 title "Input pair W/L at L = 1 um, ".run
set logscale x
set xrange [2:300]
set xlabel "W/L"
set grid
set key top right

# noise
set logscale y
set ylabel "input noise (nV/rtHz)"
plot data using 1:2 with linespoints title "1 kHz", data using 1:3 with linespoints title "100 kHz"
unset logscale y

# input range
set ylabel "peak differential input at -60 dB THD (V)"
set key top left
plot data using 1:4 with linespoints title "Fig. 4(c)", data using 1:5 with linespoints title "Fig. 4(a)"

# compensation
set ylabel "least Cc for 55 degrees (pF)"
plot data using 1:6 with linespoints title "ff_cold_high", data using 1:7 with linespoints title "every corner"

# common-mode floor
set ylabel "common-mode floor at ss_cold_low (V)"
set key top right
plot data using 1:8 with linespoints title "floor", 1.09 with lines dashtype 2 title "VCM", 1.04 with lines dashtype 3 title "VCM less 50 mV"
unset multiplot
