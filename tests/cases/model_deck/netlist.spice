* the cells as signoff gives them
.subckt cell a b
rextracted a b 2k
.ends cell
