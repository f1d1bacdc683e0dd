# NF (left axis) and S21 (right axis) at 4.4 GHz, full range, against the corner; drawn by tools/datasheet.tcl.
# Use: gnuplot -c tools/plot_nf.gp OUT.png DATA TITLE SOURCE, DATA with the columns index corner nf_db s21_db;
# SOURCE (the view and run that made the figures) is the title's second line. The dashed lines are the
# specification's NF limit (5 dB, every corner) and its stretch (3.5 dB, typical).
set terminal pngcairo size 640,420 font "sans,9"
set output ARG1
set title ARG3."\n".ARG4 noenhanced
set ylabel "NF (dB)"
set y2label "S21 (dB)"
set ytics nomirror
set y2tics
set xtics noenhanced
set yrange [0:*]
set y2range [0:*]
set xrange [-0.5:*]
set offsets 0, 0.5, 0, 0
set grid ytics
set key outside below horizontal noenhanced
set style fill solid 0.5
set boxwidth 0.4
plot ARG2 using 1:(NaN):xtic(2) notitle, \
     ARG2 using ($1-0.2):3 with boxes lc rgb "#1f77b4" title "NF", \
     ARG2 using ($1+0.2):4 axes x1y2 with boxes lc rgb "#ff7f0e" title "S21 (right axis)", \
     5 with lines dt 2 lc rgb "red" title "NF limit 5 dB", \
     3.5 with lines dt 3 lc rgb "gray30" title "NF stretch 3.5 dB (typical)"
