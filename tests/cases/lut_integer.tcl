# Small table of round numbers whose every axis has two integer points,
# so that an integer between them must read as the same value written
# as a real. ID/W halves from L 2 to 4 um, a 1/L law that the look-up
# reads exactly, and halves from W 2 to 4 um, falls tenfold over VSB,
# doubles over VDS and rises a hundredfold over VGS. gm/ID and gds/ID
# rise by 3 and 0.3 from the first width and length to the second.
kit       sky130A
library   libs.tech/combined/sky130.lib.spice
device    nfet_01v8
model     sky130_fd_pr__nfet_01v8
polarity  n
corner    tt
section   tt
temp      27
vdd       1.8
options   {gmin=1e-15 abstol=1e-15}
widths    {2 4}
lengths   {2 4}
vsb       {0 2}
vds       {1 3}
vgs       {0 2}
units     {widths um lengths um vsb V vgs V vds V id_w A/um gm_id 1/V gds_id 1/V}
id_w {
    {
        {{{1e-09 1e-07} {2e-09 2e-07}} {{1e-10 1e-08} {2e-10 2e-08}}}
        {{{5e-10 5e-08} {1e-09 1e-07}} {{5e-11 5e-09} {1e-10 1e-08}}}
    }
    {
        {{{5e-10 5e-08} {1e-09 1e-07}} {{5e-11 5e-09} {1e-10 1e-08}}}
        {{{2.5e-10 2.5e-08} {5e-10 5e-08}} {{2.5e-11 2.5e-09} {5e-11 5e-09}}}
    }
}
gm_id {
    {
        {{{20 10} {22 12}} {{22 12} {24 14}}}
        {{{23 13} {25 15}} {{25 15} {27 17}}}
    }
    {
        {{{23 13} {25 15}} {{25 15} {27 17}}}
        {{{26 16} {28 18}} {{28 18} {30 20}}}
    }
}
gds_id {
    {
        {{{0.5 0.9} {0.7 1.1}} {{0.6 1} {0.8 1.2}}}
        {{{0.8 1.2} {1 1.4}} {{0.9 1.3} {1.1 1.5}}}
    }
    {
        {{{0.8 1.2} {1 1.4}} {{0.9 1.3} {1.1 1.5}}}
        {{{1.1 1.5} {1.3 1.7}} {{1.2 1.6} {1.4 1.8}}}
    }
}
