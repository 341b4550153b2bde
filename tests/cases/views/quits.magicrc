# A magicrc that quits at once, as the kit's does when its technology does not load
quit -noprompt
