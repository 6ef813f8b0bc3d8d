* twill-ladder static encoder: switch states on<k><bit> for the codes on code_now and code_next,
* blended as the drive's sweep steps blend

* column encoder
bsel_now sel_now 0 v=floor((v(code_now)+0.5)/16)
bd0_now d0_now 0 v=(floor((v(code_now)+0.5)/1)-2*floor((v(code_now)+0.5)/2))
bd1_now d1_now 0 v=(floor((v(code_now)+0.5)/2)-2*floor((v(code_now)+0.5)/4))
bd2_now d2_now 0 v=(floor((v(code_now)+0.5)/4)-2*floor((v(code_now)+0.5)/8))
bd3_now d3_now 0 v=(floor((v(code_now)+0.5)/8)-2*floor((v(code_now)+0.5)/16))
bt1_now t1_now 0 v=v(sel_now) > 0.5 ? 1 : 0
bt2_now t2_now 0 v=v(sel_now) > 1.5 ? 1 : 0
bt3_now t3_now 0 v=v(sel_now) > 2.5 ? 1 : 0
bsel_next sel_next 0 v=floor((v(code_next)+0.5)/16)
bd0_next d0_next 0 v=(floor((v(code_next)+0.5)/1)-2*floor((v(code_next)+0.5)/2))
bd1_next d1_next 0 v=(floor((v(code_next)+0.5)/2)-2*floor((v(code_next)+0.5)/4))
bd2_next d2_next 0 v=(floor((v(code_next)+0.5)/4)-2*floor((v(code_next)+0.5)/8))
bd3_next d3_next 0 v=(floor((v(code_next)+0.5)/8)-2*floor((v(code_next)+0.5)/16))
bt1_next t1_next 0 v=v(sel_next) > 0.5 ? 1 : 0
bt2_next t2_next 0 v=v(sel_next) > 1.5 ? 1 : 0
bt3_next t3_next 0 v=v(sel_next) > 2.5 ? 1 : 0
bon0c on0c 0 v=v(t1_now)*(1-v(blend)) + v(t1_next)*v(blend)
bon00 on00 0 v=(v(d0_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d0_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon01 on01 0 v=(v(d1_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d1_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon02 on02 0 v=(v(d2_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d2_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon03 on03 0 v=(v(d3_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d3_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon1c on1c 0 v=v(t2_now)*(1-v(blend)) + v(t2_next)*v(blend)
bon10 on10 0 v=(v(d0_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d0_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon11 on11 0 v=(v(d1_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d1_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon12 on12 0 v=(v(d2_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d2_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon13 on13 0 v=(v(d3_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d3_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon2c on2c 0 v=v(t3_now)*(1-v(blend)) + v(t3_next)*v(blend)
bon20 on20 0 v=(v(d0_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d0_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon21 on21 0 v=(v(d1_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d1_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon22 on22 0 v=(v(d2_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d2_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon23 on23 0 v=(v(d3_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d3_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon30 on30 0 v=(v(d0_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d0_next) > 0.5 ? v(t3_next) : 0)*v(blend)
bon31 on31 0 v=(v(d1_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d1_next) > 0.5 ? v(t3_next) : 0)*v(blend)
bon32 on32 0 v=(v(d2_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d2_next) > 0.5 ? v(t3_next) : 0)*v(blend)
bon33 on33 0 v=(v(d3_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d3_next) > 0.5 ? v(t3_next) : 0)*v(blend)
