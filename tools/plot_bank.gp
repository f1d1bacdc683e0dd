# Each bank's effect: S21 and S11 at 4.4 GHz over cin 0-7 (at the chosen cmid) and over cmid 0-7 (at the
# chosen cin), one colour a corner; drawn by tools/datasheet.tcl.
# Use: gnuplot -c tools/plot_bank.gp OUT.png TITLE SOURCE "FILE1 FILE2 ..." "CORNER1 CORNER2 ..."
# Each FILE has the columns code s21_over_cin s11_over_cin s21_over_cmid s11_over_cmid. S21 above, S11
# below; SOURCE (the view and run that made the figures) is the title's second line.
set output ARG1
n = words(ARG4)
if (words(ARG5) != n) { exit error "plot_bank.gp: files and corners differ in number" }
colours = "#7b2cbf #1f77b4 #17becf #d62728 #ff7f0e #2ca02c #8c564b #e377c2"
colour(i) = word(colours, (i - 1) % 8 + 1)
file(i) = word(ARG4, i)
name(i) = word(ARG5, i)
set terminal pngcairo size 800,560 font "sans,9"
set multiplot layout 2,2 title ARG2."\n".ARG3 noenhanced margins 0.08,0.98,0.08,0.85 spacing 0.09,0.12
set grid
set xrange [0:7]
set xtics 1
set key horizontal center at screen 0.53, screen 0.895 noenhanced
set ylabel "S21 (dB)"
set xlabel "cin (bank_gs code), at the chosen cmid" noenhanced
plot for [i=1:n] file(i) using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb colour(i) title name(i)
unset key
set xlabel "cmid (bank_mid code), at the chosen cin" noenhanced
plot for [i=1:n] file(i) using 1:4 with linespoints lw 2 pt 7 ps 0.6 lc rgb colour(i) title name(i)
set ylabel "S11 (dB)"
set xlabel "cin (bank_gs code), at the chosen cmid" noenhanced
plot for [i=1:n] file(i) using 1:3 with linespoints lw 2 dt 2 pt 6 ps 0.6 lc rgb colour(i) title name(i)
set xlabel "cmid (bank_mid code), at the chosen cin" noenhanced
plot for [i=1:n] file(i) using 1:5 with linespoints lw 2 dt 2 pt 6 ps 0.6 lc rgb colour(i) title name(i)
unset multiplot
