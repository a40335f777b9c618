# The macro's labels become ports, and the abstract hides all but the pins.
gds read build/layout/zinlo.gds
load zinlo
select top cell
port makeall

# PORT USE AND DIRECTION
port vin use power
port vin class inout
port vss use ground
port vss class inout
port vout use power
port vout class output
port vref use signal
port vref class input
port lpm use signal
port lpm class input

lef write build/layout/zinlo.lef -hide
quit -noprompt
