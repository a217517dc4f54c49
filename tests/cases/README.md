# Test cases

show_two_inverters.log is the 'show m' table that ngspice printed for two sky130 inverters at tt in a bench
run of this project; tests/test_satmargin.py reads it. The other tests build their records in code.
