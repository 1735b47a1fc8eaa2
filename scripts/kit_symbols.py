"""Instance text of the kit's xschem MOS symbols"""

FET_ATTRIBUTES = """{{name={name}
W={w}
L={l}
nf=1
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""


def fet_instance(model, name, x, y, w, l, mult=1):
    """One MOS instance with the symbol's junction-area expressions."""
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            + FET_ATTRIBUTES.format(name=name, w=w, l=l, model=model, mult=mult))
