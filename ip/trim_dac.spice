* Six-bit trim DAC

.subckt trim_dac vcc vbpf b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n sw sw_n ap an

* Bit 0, 1 unit
XMU0 s0 vbpf vcc vcc sg13_hv_pmos w=8.4u l=3u     $ 5.25 uA unit, bleed density and length
XMA0 ap b0n s0 vcc sg13_hv_pmos w=1u l=0.5u       $ steers to ap when the bit is 1
XMB0 an b0 s0 vcc sg13_hv_pmos w=1u l=0.5u        $ drops under 30 mV at 5.25 uA

* Bit 1, 2 units
XMU1 s1 vbpf vcc vcc sg13_hv_pmos w=16.8u l=3u ng=2
XMA1 ap b1n s1 vcc sg13_hv_pmos w=2u l=0.5u ng=2
XMB1 an b1 s1 vcc sg13_hv_pmos w=2u l=0.5u ng=2

* Bit 2, 4 units
XMU2 s2 vbpf vcc vcc sg13_hv_pmos w=33.6u l=3u ng=4
XMA2 ap b2n s2 vcc sg13_hv_pmos w=4u l=0.5u ng=4
XMB2 an b2 s2 vcc sg13_hv_pmos w=4u l=0.5u ng=4

* Bit 3, 8 units
XMU3 s3 vbpf vcc vcc sg13_hv_pmos w=67.2u l=3u ng=8
XMA3 ap b3n s3 vcc sg13_hv_pmos w=8u l=0.5u ng=8
XMB3 an b3 s3 vcc sg13_hv_pmos w=8u l=0.5u ng=8

* Bit 4, 16 units
XMU4 s4 vbpf vcc vcc sg13_hv_pmos w=134.4u l=3u ng=16
XMA4 ap b4n s4 vcc sg13_hv_pmos w=16u l=0.5u ng=16
XMB4 an b4 s4 vcc sg13_hv_pmos w=16u l=0.5u ng=16

* Bit 5, 32 units
XMU5 s5 vbpf vcc vcc sg13_hv_pmos w=268.8u l=3u ng=32
XMA5 ap b5n s5 vcc sg13_hv_pmos w=32u l=0.5u ng=32
XMB5 an b5 s5 vcc sg13_hv_pmos w=32u l=0.5u ng=32

* Half unit steered by the swap
* Steer it to an during the second search only, so that the second search
* runs half an LSB lower and the rounded average of two truncating searches
* carries no bias.
XMUH sh vbpf vcc vcc sg13_hv_pmos w=4.2u l=3u   $ half unit
XMAH ap sw sh vcc sg13_hv_pmos w=1u l=0.5u          $ to ap while swap is low
XMBH an sw_n sh vcc sg13_hv_pmos w=1u l=0.5u        $ to an while swap is high

* Fixed half unit
* Balance the steered half unit, so that the trim stays symmetric about code 31.5.
XMUF an vbpf vcc vcc sg13_hv_pmos w=4.2u l=3u

.ends trim_dac
