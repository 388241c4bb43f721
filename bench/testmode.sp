wascol test mode: five Vref steps with the select open, and the AC reference
.include testmode.inc
.end
