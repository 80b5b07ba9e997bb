Rating case: a deck with the SOA check on
.control
option warn=1 maxwarns=1000
.endc
.end
