* idle RF and LO ports

* bases held by their DC blocks and 50 ohm sources
* A deck that sets block does so after including this file, since the last
* .param of a name wins.
.param block=2p
rrf_p rf_p rf_feed_p 50
rrf_n rf_n rf_feed_n 50
rlo_p lo_p lo_feed_p 50
rlo_n lo_n lo_feed_n 50
crf_p rf_feed_p 0 {block}
crf_n rf_feed_n 0 {block}
clo_p lo_feed_p 0 {block}
clo_n lo_feed_n 0 {block}
