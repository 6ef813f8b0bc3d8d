Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix that was made.

MOS SOA warnings were silent
----------------------------

The PDK's MOS model files set ``SWSOA = 0``, so the PSP models print no SOA warning at all. An LV NMOS at
Vds = 2 V ran without a word. Every bench now sets ``.param SWSOA=1`` after the model files, and the
warnings then read ``... Vds=2 has exceeded Vds_max=1.6``. ``scripts/soa.py`` counts both the HBT and the MOS
messages.

hv NMOS drain-bulk limit of 1.6 V
---------------------------------

With the MOS warnings on, the first whole-circuit transient at tt printed over 150,000 of them, all from hv NMOS
follower sinks and clock-tree sinks whose drains sit one Vbe below VCC (1.6 to 1.8 V). The PDK's hv NMOS card
allows 3.0 V drain to source but only 1.6 V drain to bulk, and with the bulk on the substrate the two are the
same. We keep the PDK's limit as it stands. Each hv NMOS whose drain would pass 1.5 V now has an rppd drop
resistor between it and the emitter node, so the sink current is unchanged and its drain stays under 1.5 V at
fast_cold.
