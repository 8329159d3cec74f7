* Decode of every non-zero code at its operating point
.control
set wr_singlescale
set wr_vecnames
foreach b3v 0 1
 foreach b2v 0 1
  foreach b1v 0 1
   foreach b0v 0 1
    if $b3v + $b2v + $b1v + $b0v > 0
     alterparam b3=$b3v
     alterparam b2=$b2v
     alterparam b1=$b1v
     alterparam b0=$b0v
                     reset
     op
     wrdata decode_$b3v$b2v$b1v$b0v v(xdut.e3) v(xdut.e3b) v(xdut.e2) v(xdut.c2b) v(xdut.e1) v(xdut.c1b) v(xdut.e0) v(xdut.e0b) v(xdut.hold1) v(xdut.hold2)
     destroy all
    end
   end
  end
 end
end
.endc
