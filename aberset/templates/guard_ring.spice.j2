* {{ ring.name }}: {{ ring.kind }}-tap guard ring, no devices
.subckt {{ ring.name }} {{ ring.net }}
.ends {{ ring.name }}
