.subckt pad_load p n
* 200 fF pad and ESD per side
cpadp p 0 200f
cpadn n 0 200f
.ends pad_load
