* RF and LO port network

* 50 ohm a side from each source's EMF node, then the input DC blocks to the
* bases. The file that includes this one holds the sources on rf_source_p,
* rf_source_n, lo_source_p and lo_source_n.
rrf_p rf_source_p rf_feed_p 50
rrf_n rf_source_n rf_feed_n 50
rlo_p lo_source_p lo_feed_p 50
rlo_n lo_source_n lo_feed_n 50

* input DC blocks
crf_p rf_feed_p rf_p 2p
crf_n rf_feed_n rf_n 2p
clo_p lo_feed_p lo_p 2p
clo_n lo_feed_n lo_n 2p
