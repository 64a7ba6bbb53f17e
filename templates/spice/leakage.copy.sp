* State {{INDEX}}: when "{{WHEN}}"
{{SOURCES}}
X{{INDEX}} {{PORTS}} {{SUBCKT}}
