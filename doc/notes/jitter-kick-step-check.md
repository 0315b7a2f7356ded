# Kick step check tripped by earlier kicks

## What was seen

The check that each kick moves its node the way of its charge (kicked run against plain run at the
end of the pulse) failed at ss on kick 15 of 60, with n1 1.27 mV lower in the kicked run after
0.3 fC had gone into it. Eleven kicks showed the wrong sign, all inside falling edges, some by
11 mV, while the charge integrated from each source's current was right.

## Cause

The kicked run carries the sum of the shifts of every earlier kick, up to about 1 ps at ss. Inside
an edge of 15 mV a picosecond, that offset alone moves the node by far more than the kick's own
step of 3 to 17 mV, so comparing the two runs at the same instant says nothing about the kick.

## Fix

The plain run is read earlier by the accumulated shift of the kicks before (from the edge offsets
that the shifts come from). With that, all 60 kicks at ss moved their node the right way, by 3.5
to 17 mV, and the check asks it of every kick again. A test holds it to a falling edge with a lag.
