let ${k}_id = i(VD${k})
let ${k}_is = i(VS${k})
print ${k}_id
print ${k}_is
