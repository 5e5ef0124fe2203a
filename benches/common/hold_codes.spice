* Highest segment, codes 992 to 1023, in unity feedback
* The sweep is a transient that moves to each code in 2 ns, holds it for 1 us and reads
* the line 20 ns before the next code. The loop settles within 0.2 us. A DC sweep lost
* codes at the slow corner: PSP has no voltage limiting, so after a code step Newton threw
* the tap and decoder nodes to hundreds of volts, and gmin and source stepping from scratch
* failed. With moves of 20 ns, two of the five agreement samples at slow stopped near
* 1e-20 s and were run again (see doc/design_notes.rst).
vcode ncode 0 pwl(0 992 1u 992 1.002u 993 2u 993 2.002u 994 3u 994 3.002u 995 4u 995 4.002u 996
+ 5u 996 5.002u 997 6u 997 6.002u 998 7u 998 7.002u 999 8u 999 8.002u 1000 9u 1000
+ 9.002u 1001 10u 1001 10.002u 1002 11u 1002 11.002u 1003 12u 1003 12.002u 1004
+ 13u 1004 13.002u 1005 14u 1005 14.002u 1006 15u 1006 15.002u 1007 16u 1007
+ 16.002u 1008 17u 1008 17.002u 1009 18u 1009 18.002u 1010 19u 1010 19.002u 1011
+ 20u 1011 20.002u 1012 21u 1012 21.002u 1013 22u 1013 22.002u 1014 23u 1014
+ 23.002u 1015 24u 1015 24.002u 1016 25u 1016 25.002u 1017 26u 1017 26.002u 1018
+ 27u 1018 27.002u 1019 28u 1019 28.002u 1020 29u 1020 29.002u 1021 30u 1021
+ 30.002u 1022 31u 1022 31.002u 1023)
