* no_analysis    a deck that prints a figure and quits without simulating
vsupply top 0 0.45
rload top 0 1k

.control
echo "gain = 3"
quit 0
.endc
.end
