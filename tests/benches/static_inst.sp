* ${k}: ${what}
VD${k} vdd d${k} 0
VS${k} s${k} 0 0
X${k} ${ports} ${cell}
