* stand-in for the input digests of the layout report's cases
.subckt amp inp inn out vdd vss
.ends
