* Highest segment, codes 992 to 1023, in unity feedback
* The sweep is a transient that moves to each code in 20 ns, holds it for 1 us and reads
* the line 20 ns before the next code. A DC sweep lost codes at the slow corner: PSP has
* no voltage limiting, so after a code step Newton threw the tap and decoder nodes to
* hundreds of volts, and gmin and source stepping from scratch failed. The loop settles
* within 0.2 us.
vcode ncode 0 pwl(0 992 1u 992 1.02u 993 2u 993 2.02u 994 3u 994 3.02u 995 4u 995 4.02u 996
+ 5u 996 5.02u 997 6u 997 6.02u 998 7u 998 7.02u 999 8u 999 8.02u 1000 9u 1000
+ 9.02u 1001 10u 1001 10.02u 1002 11u 1002 11.02u 1003 12u 1003 12.02u 1004
+ 13u 1004 13.02u 1005 14u 1005 14.02u 1006 15u 1006 15.02u 1007 16u 1007
+ 16.02u 1008 17u 1008 17.02u 1009 18u 1009 18.02u 1010 19u 1010 19.02u 1011
+ 20u 1011 20.02u 1012 21u 1012 21.02u 1013 22u 1013 22.02u 1014 23u 1014
+ 23.02u 1015 24u 1015 24.02u 1016 25u 1016 25.02u 1017 26u 1017 26.02u 1018
+ 27u 1018 27.02u 1019 28u 1019 28.02u 1020 29u 1020 29.02u 1021 30u 1021
+ 30.02u 1022 31u 1022 31.02u 1023)
