* RF and LO ports for AC runs

* 50 ohm a side in antiphase behind the DC blocks, as in driven_ports.spice.
* Each pair carries one volt of differential EMF once a deck sets its acmag.
vrf_p rf_source_p 0 dc 0 ac 0
vrf_n rf_source_n 0 dc 0 ac 0 180
vlo_p lo_source_p 0 dc 0 ac 0
vlo_n lo_source_n 0 dc 0 ac 0 180
rrf_p rf_source_p rf_feed_p 50
rrf_n rf_source_n rf_feed_n 50
rlo_p lo_source_p lo_feed_p 50
rlo_n lo_source_n lo_feed_n 50
crf_p rf_feed_p rf_p 2p
crf_n rf_feed_n rf_n 2p
clo_p lo_feed_p lo_p 2p
clo_n lo_feed_n lo_n 2p
