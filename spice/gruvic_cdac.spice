*------------------------------------------------------------------------------
* gruvic_cdac.spice  Split binary DAC arrays with dither
*------------------------------------------------------------------------------
.subckt gruvic_cdac topp topn phigh6 phigh5 phigh4 phigh3 phigh2 phigh1 phigh0
+ nhigh6 nhigh5 nhigh4 nhigh3 nhigh2 nhigh1 nhigh0 dither1 dither0 vdda vref vssa

*==============================================================================
* Control buffers on VDDA
*==============================================================================

* large weights
* Sized for edges near 50 ps into the drivers of the weight 6 halves.
xmp_phigh6_bar   phigh6_bar    phigh6        vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_phigh6_bar   phigh6_bar    phigh6        vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_phigh6_buf   phigh6_buf    phigh6_bar    vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_phigh6_buf   phigh6_buf    phigh6_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nhigh6_bar   nhigh6_bar    nhigh6        vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nhigh6_bar   nhigh6_bar    nhigh6        vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nhigh6_buf   nhigh6_buf    nhigh6_bar    vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nhigh6_buf   nhigh6_buf    nhigh6_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_phigh5_bar   phigh5_bar    phigh5        vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_phigh5_bar   phigh5_bar    phigh5        vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_phigh5_buf   phigh5_buf    phigh5_bar    vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_phigh5_buf   phigh5_buf    phigh5_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nhigh5_bar   nhigh5_bar    nhigh5        vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nhigh5_bar   nhigh5_bar    nhigh5        vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nhigh5_buf   nhigh5_buf    nhigh5_bar    vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nhigh5_buf   nhigh5_buf    nhigh5_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_phigh4_bar   phigh4_bar    phigh4        vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_phigh4_bar   phigh4_bar    phigh4        vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_phigh4_buf   phigh4_buf    phigh4_bar    vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_phigh4_buf   phigh4_buf    phigh4_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nhigh4_bar   nhigh4_bar    nhigh4        vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nhigh4_bar   nhigh4_bar    nhigh4        vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_nhigh4_buf   nhigh4_buf    nhigh4_bar    vdda  vdda  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_nhigh4_buf   nhigh4_buf    nhigh4_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* small weights
* Sized for the minimum drivers of weights 0 to 3.
xmp_phigh3_bar   phigh3_bar    phigh3        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh3_bar   phigh3_bar    phigh3        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh3_buf   phigh3_buf    phigh3_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh3_buf   phigh3_buf    phigh3_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh3_bar   nhigh3_bar    nhigh3        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh3_bar   nhigh3_bar    nhigh3        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh3_buf   nhigh3_buf    nhigh3_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh3_buf   nhigh3_buf    nhigh3_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh2_bar   phigh2_bar    phigh2        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh2_bar   phigh2_bar    phigh2        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh2_buf   phigh2_buf    phigh2_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh2_buf   phigh2_buf    phigh2_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh2_bar   nhigh2_bar    nhigh2        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh2_bar   nhigh2_bar    nhigh2        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh2_buf   nhigh2_buf    nhigh2_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh2_buf   nhigh2_buf    nhigh2_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh1_bar   phigh1_bar    phigh1        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh1_bar   phigh1_bar    phigh1        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh1_buf   phigh1_buf    phigh1_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh1_buf   phigh1_buf    phigh1_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh1_bar   nhigh1_bar    nhigh1        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh1_bar   nhigh1_bar    nhigh1        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh1_buf   nhigh1_buf    nhigh1_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh1_buf   nhigh1_buf    nhigh1_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh0_bar   phigh0_bar    phigh0        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh0_bar   phigh0_bar    phigh0        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_phigh0_buf   phigh0_buf    phigh0_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_phigh0_buf   phigh0_buf    phigh0_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh0_bar   nhigh0_bar    nhigh0        vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh0_bar   nhigh0_bar    nhigh0        vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_nhigh0_buf   nhigh0_buf    nhigh0_bar    vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_nhigh0_buf   nhigh0_buf    nhigh0_bar    vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* dither
* One stage each, because the dither drivers take only the inverted control.
xmp_dither1_bar  dither1_bar   dither1       vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_dither1_bar  dither1_bar   dither1       vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmp_dither0_bar  dither0_bar   dither0       vdda  vdda  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_dither0_bar  dither0_bar   dither0       vssa  vssa  sg13_lv_nmos  w=0.25u  l=0.13u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

*==============================================================================
* Bottom-plate drivers between VREF and VSSA
*==============================================================================

* A low driver input puts its bottom plate at VREF. The a halves take the
* buffered control and the b halves its complement, so in reset every a half
* sits at VREF and every b half at VSSA.

* weight 6
* PMOS sized for 1 kohm at 0.8 V of gate drive, giving a 0.4 ns time constant on 404 fF.
xmp_p6a          bottom_p6a    phigh6_buf    vref  vref  sg13_lv_pmos  w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_p6a          bottom_p6a    phigh6_buf    vssa  vssa  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_n6b          bottom_n6b    phigh6_bar    vref  vref  sg13_lv_pmos  w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_n6b          bottom_n6b    phigh6_bar    vssa  vssa  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_n6a          bottom_n6a    nhigh6_buf    vref  vref  sg13_lv_pmos  w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_n6a          bottom_n6a    nhigh6_buf    vssa  vssa  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_p6b          bottom_p6b    nhigh6_bar    vref  vref  sg13_lv_pmos  w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_p6b          bottom_p6b    nhigh6_bar    vssa  vssa  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* weight 5
* Half the width of weight 6 for half the load.
xmp_p5a          bottom_p5a    phigh5_buf    vref  vref  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_p5a          bottom_p5a    phigh5_buf    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_n5b          bottom_n5b    phigh5_bar    vref  vref  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_n5b          bottom_n5b    phigh5_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_n5a          bottom_n5a    nhigh5_buf    vref  vref  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_n5a          bottom_n5a    nhigh5_buf    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_p5b          bottom_p5b    nhigh5_bar    vref  vref  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_p5b          bottom_p5b    nhigh5_bar    vssa  vssa  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* weight 4
* Quarter width, NMOS kept above minimum for its 101 fF.
xmp_p4a          bottom_p4a    phigh4_buf    vref  vref  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_p4a          bottom_p4a    phigh4_buf    vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_n4b          bottom_n4b    phigh4_bar    vref  vref  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_n4b          bottom_n4b    phigh4_bar    vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_n4a          bottom_n4a    nhigh4_buf    vref  vref  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_n4a          bottom_n4a    nhigh4_buf    vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_p4b          bottom_p4b    nhigh4_bar    vref  vref  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_p4b          bottom_p4b    nhigh4_bar    vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* weights 3 to 0
* Minimum NMOS and a 0.5 um PMOS, which still give 0.4 ns on the 50 fF of weight 3.
xmp_p3a          bottom_p3a    phigh3_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p3a          bottom_p3a    phigh3_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n3b          bottom_n3b    phigh3_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n3b          bottom_n3b    phigh3_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n3a          bottom_n3a    nhigh3_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n3a          bottom_n3a    nhigh3_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p3b          bottom_p3b    nhigh3_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p3b          bottom_p3b    nhigh3_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p2a          bottom_p2a    phigh2_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p2a          bottom_p2a    phigh2_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n2b          bottom_n2b    phigh2_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n2b          bottom_n2b    phigh2_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n2a          bottom_n2a    nhigh2_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n2a          bottom_n2a    nhigh2_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p2b          bottom_p2b    nhigh2_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p2b          bottom_p2b    nhigh2_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p1a          bottom_p1a    phigh1_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p1a          bottom_p1a    phigh1_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n1b          bottom_n1b    phigh1_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n1b          bottom_n1b    phigh1_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n1a          bottom_n1a    nhigh1_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n1a          bottom_n1a    nhigh1_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p1b          bottom_p1b    nhigh1_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p1b          bottom_p1b    nhigh1_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p0a          bottom_p0a    phigh0_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p0a          bottom_p0a    phigh0_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n0b          bottom_n0b    phigh0_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n0b          bottom_n0b    phigh0_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_n0a          bottom_n0a    nhigh0_buf    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_n0a          bottom_n0a    nhigh0_buf    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_p0b          bottom_p0b    nhigh0_bar    vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_p0b          bottom_p0b    nhigh0_bar    vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dither
* The devices of weight 0, for a half-unit or less.
xmp_pd1          bottom_pd1    dither1_bar   vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_pd1          bottom_pd1    dither1_bar   vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_pd0          bottom_pd0    dither0_bar   vref  vref  sg13_lv_pmos  w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_pd0          bottom_pd0    dither0_bar   vssa  vssa  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

*==============================================================================
* Capacitor arrays
*==============================================================================

* PLUS, the MIM top plate, faces the top-plate net because its parasitic to
* the substrate is the smaller. The m copies of one instance share a single
* mismatch draw, so each half is modelled as one matched group.

* P side
xc_p6a           topp          bottom_p6a    cap_cmim  w=2u    l=2u    m=64
xc_p6b           topp          bottom_p6b    cap_cmim  w=2u    l=2u    m=64
xc_p5a           topp          bottom_p5a    cap_cmim  w=2u    l=2u    m=32
xc_p5b           topp          bottom_p5b    cap_cmim  w=2u    l=2u    m=32
xc_p4a           topp          bottom_p4a    cap_cmim  w=2u    l=2u    m=16
xc_p4b           topp          bottom_p4b    cap_cmim  w=2u    l=2u    m=16
xc_p3a           topp          bottom_p3a    cap_cmim  w=2u    l=2u    m=8
xc_p3b           topp          bottom_p3b    cap_cmim  w=2u    l=2u    m=8
xc_p2a           topp          bottom_p2a    cap_cmim  w=2u    l=2u    m=4
xc_p2b           topp          bottom_p2b    cap_cmim  w=2u    l=2u    m=4
xc_p1a           topp          bottom_p1a    cap_cmim  w=2u    l=2u    m=2
xc_p1b           topp          bottom_p1b    cap_cmim  w=2u    l=2u    m=2
xc_p0a           topp          bottom_p0a    cap_cmim  w=2u    l=2u    m=1
xc_p0b           topp          bottom_p0b    cap_cmim  w=2u    l=2u    m=1
xc_pdummy_ref    topp          vref          cap_cmim  w=2u    l=2u    m=1
xc_pdummy_gnd    topp          vssa          cap_cmim  w=2u    l=2u    m=1
xc_pd1           topp          bottom_pd1    cap_cmim  w=2u    l=2u    m=1
* A 1.4 um square is half of a 2 um square within 0.1%, perimeter included.
xc_pd0           topp          bottom_pd0    cap_cmim  w=1.4u  l=1.4u  m=1

* N side
xc_n6a           topn          bottom_n6a    cap_cmim  w=2u    l=2u    m=64
xc_n6b           topn          bottom_n6b    cap_cmim  w=2u    l=2u    m=64
xc_n5a           topn          bottom_n5a    cap_cmim  w=2u    l=2u    m=32
xc_n5b           topn          bottom_n5b    cap_cmim  w=2u    l=2u    m=32
xc_n4a           topn          bottom_n4a    cap_cmim  w=2u    l=2u    m=16
xc_n4b           topn          bottom_n4b    cap_cmim  w=2u    l=2u    m=16
xc_n3a           topn          bottom_n3a    cap_cmim  w=2u    l=2u    m=8
xc_n3b           topn          bottom_n3b    cap_cmim  w=2u    l=2u    m=8
xc_n2a           topn          bottom_n2a    cap_cmim  w=2u    l=2u    m=4
xc_n2b           topn          bottom_n2b    cap_cmim  w=2u    l=2u    m=4
xc_n1a           topn          bottom_n1a    cap_cmim  w=2u    l=2u    m=2
xc_n1b           topn          bottom_n1b    cap_cmim  w=2u    l=2u    m=2
xc_n0a           topn          bottom_n0a    cap_cmim  w=2u    l=2u    m=1
xc_n0b           topn          bottom_n0b    cap_cmim  w=2u    l=2u    m=1
xc_ndummy_ref    topn          vref          cap_cmim  w=2u    l=2u    m=1
xc_ndummy_gnd    topn          vssa          cap_cmim  w=2u    l=2u    m=1
* fixed copies of the dither capacitors
xc_nd1           topn          vssa          cap_cmim  w=2u    l=2u    m=1
xc_nd0           topn          vssa          cap_cmim  w=1.4u  l=1.4u  m=1

*==============================================================================
* Wire loads
*==============================================================================

* top plates
* straps across the 52 um array and the run to the sampler and comparator
cw_topp          topp          vssa          15f
cw_topn          topn          vssa          15f

* bottom plates of the large weights
* Metal5 plates and feed, about 0.2 fF per half-unit plus the driver run
cw_p6a           bottom_p6a    vssa          15f
cw_p6b           bottom_p6b    vssa          15f
cw_n6a           bottom_n6a    vssa          15f
cw_n6b           bottom_n6b    vssa          15f
cw_p5a           bottom_p5a    vssa          8f
cw_p5b           bottom_p5b    vssa          8f
cw_n5a           bottom_n5a    vssa          8f
cw_n5b           bottom_n5b    vssa          8f
cw_p4a           bottom_p4a    vssa          4f
cw_p4b           bottom_p4b    vssa          4f
cw_n4a           bottom_n4a    vssa          4f
cw_n4b           bottom_n4b    vssa          4f

.ends gruvic_cdac
