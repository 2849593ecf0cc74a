* a cell that calls cell one twice, a case of tests/test_passives.py
.subckt parent a c vss
X1 a b vss one
X2 b c vss one
.ends parent
