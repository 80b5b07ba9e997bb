Rating case: a deck whose cap on warnings is below the count
.control
option warn=1 maxwarns=3
.endc
.end
