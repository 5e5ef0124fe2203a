* Code pins of both channels behind their source resistance
rcode0 codes0 code0 1k
ccode0 code0 0 50f
rcode1 codes1 code1 1k
ccode1 code1 0 50f
rcode2 codes2 code2 1k
ccode2 code2 0 50f
rcode3 codes3 code3 1k
ccode3 code3 0 50f
rcode4 codes4 code4 1k
ccode4 code4 0 50f
rcode5 codes5 code5 1k
ccode5 code5 0 50f
rcode6 codes6 code6 1k
ccode6 code6 0 50f
rcode7 codes7 code7 1k
ccode7 code7 0 50f
rcode8 codes8 code8 1k
ccode8 code8 0 50f
rcode9 codes9 code9 1k
ccode9 code9 0 50f
rcodeb0 codesb0 codeb0 1k
ccodeb0 codeb0 0 50f
rcodeb1 codesb1 codeb1 1k
ccodeb1 codeb1 0 50f
rcodeb2 codesb2 codeb2 1k
ccodeb2 codeb2 0 50f
rcodeb3 codesb3 codeb3 1k
ccodeb3 codeb3 0 50f
rcodeb4 codesb4 codeb4 1k
ccodeb4 codeb4 0 50f
rcodeb5 codesb5 codeb5 1k
ccodeb5 codeb5 0 50f
rcodeb6 codesb6 codeb6 1k
ccodeb6 codeb6 0 50f
rcodeb7 codesb7 codeb7 1k
ccodeb7 codeb7 0 50f
rcodeb8 codesb8 codeb8 1k
ccodeb8 codeb8 0 50f
rcodeb9 codesb9 codeb9 1k
ccodeb9 codeb9 0 50f
