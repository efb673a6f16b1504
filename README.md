# Ellna

Ellna is a wideband low-noise amplifier hard macro for SKY130. It covers 0.4 to 2.5 GHz with 13 dB of gain at 1.5 GHz after a 4-bit production trim, from a 1.62 to 1.98 V supply over -40 to 85 C. It is the first stage of a multi-band IoT receiver.
