# The model sweep's S21 and S11 at 4.4 GHz against the two bank codes (cin across, cmid up), side by side;
# drawn by tools/datasheet.tcl. Use: gnuplot -c tools/plot_map.gp OUT.png DATA TITLE SOURCE, DATA with the
# columns cin cmid s21_db s11_db, a blank line after each cin; SOURCE is the title's second line.
# Both palettes put the better figure in red: high S21, low S11.
set terminal pngcairo size 720,360 font "sans,9"
set output ARG1
set multiplot layout 1,2 title ARG3."\n".ARG4 noenhanced
set xrange [-0.5:7.5]
set yrange [-0.5:7.5]
set xtics 0,1,7
set ytics 0,1,7
set xlabel "cin (bank_gs code)" noenhanced
set ylabel "cmid (bank_mid code)" noenhanced
set size ratio 1
set palette rgbformulae 33,13,10
set title "S21 (dB)"
plot ARG2 using 1:2:3 with image notitle, ARG2 using 1:2:(sprintf("%.1f", $3)) with labels font ",7" notitle
set palette negative
set title "S11 (dB)"
plot ARG2 using 1:2:4 with image notitle, ARG2 using 1:2:(sprintf("%.1f", $4)) with labels font ",7" notitle
unset multiplot
