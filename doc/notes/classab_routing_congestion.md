# Metal3 drops ran out of room over the small NMOS row

The layout script routes every Metal2 piece (a source or drain band, a gate bar, a tie) with a
Metal3 drop to one Metal4 line of its net. The first version placed each line at the mean height
of its pieces and each drop at the first free position, and stopped with 'no Metal3 track'.

Cause: the lines of gp, gn, flp, fln, dn2 and dn2f fell inside the rows, so drops from both
rows crossed the single-finger islands of MABN and MFN. Each island has three pieces in
1.18 um. The 4 um output drops from MOP to MON also blocked the middle rows.

Fix: Metal4 lines run only in 6 um channels between the rows, at the height that makes their
drops shadow the least Metal2 of other nets. Bands reach into the gap beside their island (NMOS islands are 3 um apart).
A net that finds no way is moved to the front and the routing starts again. The output crosses
the middle rows on Metal5 (one strip on each side and a bar), away from the Metal3 drops.
