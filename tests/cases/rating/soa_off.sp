Rating case: a deck without the SOA check
.control
option method=gear reltol=1e-4
.endc
.end
