* System reference at 0.6 V through its output resistance, shared by every bench
vreference vref_source 0 0.6
rreference vref_source vref 2k
