# Small table of round numbers for exact interpolation. The second width
# carries an eighth of the first one's ID/W, 3 more of gm/ID and 0.3 more
# of gds/ID, so that W = 2 um, a third of the way in 1/W, reads a quarter,
# 2 more and 0.2 more.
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
widths    {1 4}
lengths   {1 4}
vsb       {0 0.3}
vds       {0.45 0.9}
vgs       {0 0.5 1}
units     {widths um lengths um vsb V vgs V vds V id_w A/um gm_id 1/V gds_id 1/V}
id_w {
    {
        {{{1e-12 1e-8 1e-5} {2e-12 2e-8 2e-5}} {{1e-14 1e-10 1e-7} {2e-14 2e-10 2e-7}}}
        {{{1e-13 1e-9 1e-6} {2e-13 2e-9 2e-6}} {{1e-15 1e-11 1e-8} {2e-15 2e-11 2e-8}}}
    }
    {
        {{{1.25e-13 1.25e-9 1.25e-6} {2.5e-13 2.5e-9 2.5e-6}} {{1.25e-15 1.25e-11 1.25e-8} {2.5e-15 2.5e-11 2.5e-8}}}
        {{{1.25e-14 1.25e-10 1.25e-7} {2.5e-14 2.5e-10 2.5e-7}} {{1.25e-16 1.25e-12 1.25e-9} {2.5e-16 2.5e-12 2.5e-9}}}
    }
}
gm_id {
    {
        {{{28 20 4} {28 20 4}} {{30 22 5} {30 22 5}}}
        {{{28 20 4} {28 20 4}} {{30 22 5} {30 22 5}}}
    }
    {
        {{{31 23 7} {31 23 7}} {{33 25 8} {33 25 8}}}
        {{{31 23 7} {31 23 7}} {{33 25 8} {33 25 8}}}
    }
}
gds_id {
    {
        {{{0.5 0.2 0.1} {0.3 0.1 0.05}} {{0.7 0.4 0.3} {0.5 0.3 0.25}}}
        {{{0.2 0.1 0.05} {0.1 0.05 0.02}} {{0.4 0.3 0.25} {0.3 0.25 0.22}}}
    }
    {
        {{{0.8 0.5 0.4} {0.6 0.4 0.35}} {{1.0 0.7 0.6} {0.8 0.6 0.55}}}
        {{{0.5 0.4 0.35} {0.4 0.35 0.32}} {{0.7 0.6 0.55} {0.6 0.55 0.52}}}
    }
}
