# Garbled table: curves without the VSB level of the nesting.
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
widths    1
lengths   {1 4}
vsb       0
vds       {0.45 0.9}
vgs       {0 0.5 1}
units     {widths um lengths um vsb V vgs V vds V id_w A/um gm_id 1/V gds_id 1/V}
id_w {
    {
        {{1e-12 1e-8 1e-5} {2e-12 2e-8 2e-5}}
        {{1e-13 1e-9 1e-6} {2e-13 2e-9 2e-6}}
    }
}
gm_id {
    {
        {{28 20 4} {28 20 4}}
        {{28 20 4} {28 20 4}}
    }
}
gds_id {
    {
        {{0.5 0.2 0.1} {0.3 0.1 0.05}}
        {{0.2 0.1 0.05} {0.1 0.05 0.02}}
    }
}
