# Planted fault (a deliberate test bug): the switch without its body tap. In sw_nmos the p-tap strip (its
# diffusion and contacts; the li and m1 above stay) is erased: no p-tap lies inside the switch.
load sw_nmos
select top cell
set all [box values]
box values {*}$all
erase psd
erase psc
