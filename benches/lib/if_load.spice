* IF load

* 100 ohm differential behind DC blocks, with bleeds that fix the DC level
cout_p out_p load_p 10p
cout_n out_n load_n 10p
rload load_p load_n 100
rbleed_p load_p 0 1meg
rbleed_n load_n 0 1meg
