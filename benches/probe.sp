probe
.include spice/aurim_load.spice
Xl top 0 aurim_load
I1 0 top 100u
.control
op
print v(top)
echo "rload = $&v(top)"
.endc
.end
