*ng_script
* Z LEVEL SEARCH, sourced by the VDBA decks (vdba.sp, vdba1.sp and vdba2.sp)
* Sets the dc level of the source named in $zsource so that v($wnode) sits at $target, and
* leaves that level in $level. w follows z through the follower with a gain near 0.8, so the
* secant method from two operating points reaches 20 uV in three or four more. A DC sweep of z
* would cost far more: in the kit's HSPICE mode ngspice solves each point of a sweep from a
* cold start, and at ff_hot that start needs gmin stepping at every point (the 401 points of
* the sweep that this replaces took 13 minutes there). Ends the run if ten steps do not do.
set za = 0.7
set zb = 0.9
alter @$zsource[dc] = $za
op
let werr = v($wnode) - $target
set ea = "$&werr"
alter @$zsource[dc] = $zb
op
let werr = v($wnode) - $target
set eb = "$&werr"
set found = 0
repeat 10
  let werr = abs($eb)
  if werr < 2e-5
    set level = $zb
    set found = 1
    break
  end
  let znext = $zb - ($eb)*($zb - $za)/(($eb) - ($ea))
  set za = $zb
  set ea = $eb
  set zb = "$&znext"
  alter @$zsource[dc] = $zb
  op
  let werr = v($wnode) - $target
  set eb = "$&werr"
end
if $found = 0
  echo "error: no level of $zsource puts $wnode at $target"
  quit 1
end
