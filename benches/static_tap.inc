* twill-ladder static tap: TAP = 0, and each tap pair on t_k of the present code, because a static
* code is its own previous sample

btapon1 tapon1 0 v=v(t1_now)*(1-v(blend)) + v(t1_next)*v(blend)
btapon2 tapon2 0 v=v(t2_now)*(1-v(blend)) + v(t2_next)*v(blend)
btapon3 tapon3 0 v=v(t3_now)*(1-v(blend)) + v(t3_next)*v(blend)
btap_now tap_now 0 v=0
btap_next tap_next 0 v=0
