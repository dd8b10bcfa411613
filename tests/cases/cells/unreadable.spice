* unreadable: a test case whose width is a parameter that the reader cannot size
.subckt unreadable a b vss
xm1 a b vss vss sg13_lv_nmos w={wide} l=1u
.ends unreadable
