operating points of sg13_lv_nmos devices at {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temperature }}
{% for device in devices %}
vd_{{ device.name }} d_{{ device.name }} 0 {{ device.drain }}
vg_{{ device.name }} g_{{ device.name }} 0 {{ device.gate }}
vs_{{ device.name }} s_{{ device.name }} 0 {{ device.source }}
vb_{{ device.name }} b_{{ device.name }} 0 {{ device.bulk | default(0) }}
x{{ device.name }} d_{{ device.name }} g_{{ device.name }} s_{{ device.name }} b_{{ device.name }} sg13_lv_nmos w={{ device.width }}u l={{ device.length }}u ng={{ device.fingers }}
{% endfor %}
.control
op
{% for device in devices %}
let ids_{{ device.name }} = @n.x{{ device.name }}.nsg13_lv_nmos[ids]
let gm_{{ device.name }} = @n.x{{ device.name }}.nsg13_lv_nmos[gm]
print ids_{{ device.name }} gm_{{ device.name }}
{% endfor %}
.endc
.end
