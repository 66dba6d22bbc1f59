* a deck that names a cell nobody defines
Xbad a 0 nosuchcell
.control
op
.endc
.end
