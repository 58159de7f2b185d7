* ${k}: ${what}
VD${k} vdd d${k} 0
VS${k} s${k} 0 0
VI${k} ${gin} i${k} 0
X${k} ${ports} ${cell}
CL${k} ${out} 0 ${load}p
${extra}
