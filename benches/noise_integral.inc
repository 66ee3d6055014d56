* input noise of v(outp,outn) per source ipd, averaged over 1.75 GHz
* the 0 to 10 kHz sliver is left out: under 1e-5 of the band
* 70 a decade ends at 1.7494 GHz, 0.03% short
.control
op
noise v(outp,outn) ipd dec 70 10k 1.75g 1
* the input density for the datasheet's plots (doc/datasheet_plots.py)
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_avg_pa = 1e12*inoise_total/sqrt(1.75e9)
print in_avg_pa
set filetype=ascii
write noise_totals.raw
.endc
