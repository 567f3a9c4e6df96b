* RF and LO ports for AC runs

* Sources in antiphase behind the network of port_network.spice, as in
* driven_ports.spice. Each pair carries one volt of differential EMF once a
* deck sets its acmag.
vrf_p rf_source_p 0 dc 0 ac 0
vrf_n rf_source_n 0 dc 0 ac 0 180
vlo_p lo_source_p 0 dc 0 ac 0
vlo_n lo_source_n 0 dc 0 ac 0 180
.include benches/lib/port_network.spice
