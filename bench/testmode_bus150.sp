wascol test mode with 150 fF more on the bus, in the steps and in the reference
.include testmode.inc
cextra vg 0 150f
cextra_ac vg_ac 0 150f
.end
